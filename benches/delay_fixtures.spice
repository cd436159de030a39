* Bench neighbours of pg_delay

* pg_bias at code 0: reference and sink bases, feed mirror, replica cascode
* and base, reserves, hold and enable inverter
.subckt bias_code0 vdd vss ibias bias_en vbn vcn
Rjumper vbn ibias 0.01
XMenable_p enable_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenable_n enable_b bias_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMref_base vbn vbn ref_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch_base ref_source vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreserve vss vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfeed_off vcp bias_en vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfeed_diode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeed vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsink_enable vcp bias_en sink vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink_base sink vbn sink_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMsink_switch_base sink_source vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica_cascode_top vcn vcn replica_upper vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreplica_cascode_middle replica_upper vcn replica_lower vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreplica_cascode_bottom replica_lower vcn replica_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreplica_switch replica_switch bias_en replica vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreplica_base replica vbn replica_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XMreplica_switch_base replica_source vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMreserve_cascode vss vcn vss vss sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMhold vcn enable_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Keep the trim segments, switched off: their gates on vbn and drains on the
* sink and replica nodes carry the wake step into vbn
XMref_trim0_1 vbn vbn segment2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMref_trim0_2 segment2 vbn segment3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMref_trim0_3 segment3 vbn segment4 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMref_trim0_4 segment4 vbn segment5 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch_trim0 segment5 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_trim1_1 vbn vbn segment6 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMref_trim1_2 segment6 vbn segment7 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch_trim1 segment7 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_trim2 vbn vbn segment8 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch_trim2 segment8 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink_trim0_1 sink vbn segment10 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsink_trim0_2 segment10 vbn segment11 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsink_switch_trim0 segment11 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_trim1 sink vbn segment12 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsink_switch_trim1 segment12 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_trim2 sink vbn segment13 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMsink_switch_trim2 segment13 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreplica_trim0 replica vbn segment18 vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMreplica_switch_trim0 segment18 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMreplica_trim1 replica vbn segment19 vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMreplica_switch_trim1 segment19 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMreplica_trim2 replica vbn segment20 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XMreplica_switch_trim2 segment20 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias_code0

* One tap input of pg_edge: its input inverter, loaded by its taper
.subckt edge_input vdd vss tap
XMin_p tap_b tap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin_n tap_b tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtaper_p taper tap_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtaper_n taper tap_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends edge_input
