* Starving current probe

* A copy of the pg_delay_stage stack with the switch held on; the bench holds
* its drain at vdd/2. Keep its sizes equal to those of pg_delay_stage.
.subckt starve_probe probe vdd vss vbn vcn
XMprobe_cascode probe vcn probe_upper vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMprobe_switch probe_upper vdd probe_source vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMprobe_source probe_source vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=96 ad=6.96 as=7.105 pd=75.84 ps=77.42
.ends starve_probe
