* pg_delay

.subckt pg_delay vdd vss bias_en fire vbn vcn t1 t2 t3

* Three starved stages in series
xstage1 vdd vss vdd_sw fire vbn vcn t1 pg_delay_stage
xstage2 vdd vss vdd_sw t1 vbn vcn t2 pg_delay_stage
xstage3 vdd vss vdd_sw t2 vbn vcn t3 pg_delay_stage

* Load t3 with a dummy stage input, as t1 and t2 carry the next stage
xdummy vdd vss vdd_sw t3 vbn vcn spare pg_delay_stage

* Header control: a static inverter, on while asleep
XMenable_p enable_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenable_n enable_b bias_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switched supply for the restoring pull-ups; hvt keeps the sleeping leak in nA
XMheader vdd_sw enable_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* Local reservoir, so the pull-ups that switch in one pulse droop vdd_sw little
XCdecouple vdd_sw vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1

.ends pg_delay
