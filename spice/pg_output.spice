* pg_output

.subckt pg_output vdd vss bias_en tap_a tap_b tap_c tap_d outp outn

* Tap drivers, one per tap
* The A and C drivers close their windows on the B and D steps, so each window
* forms in the stage that drives the tap gate. B and D hold in at vdd.
xdrv_a vdd vss tap_a gate_a tap_b pg_driver
xdrv_b vdd vss vdd gate_b tap_b pg_driver
xdrv_c vdd vss tap_c gate_c tap_d pg_driver
xdrv_d vdd vss vdd gate_d tap_d pg_driver

xbridge vdd vss vdd_sw gate_a gate_b gate_c gate_d legp legn pg_bridge

* Header control: a static inverter, on while asleep
XMenable_n enable_b bias_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenable_p enable_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Switched supply for taps A and C; hvt keeps the sleeping leak in nA
XMheader vdd_sw enable_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=48 nf=12
+ ad=6.96 as=8.12 pd=51.48 ps=60.06

* Local reservoir, so a lobe droops vdd_sw by under 10%
XCreserve vdd_sw vss sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1

* Coupling capacitors, about 2.4 pF each
XCoutp legp outp sky130_fd_pr__cap_mim_m3_1 W=34 L=34 MF=1
XCoutn legn outn sky130_fd_pr__cap_mim_m3_1 W=34 L=34 MF=1

.ends pg_output
