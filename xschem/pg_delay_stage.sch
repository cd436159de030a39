v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_delay_stage: current-starved stage, rising edge starved} -160 -660 0 0 0.5 0.5 {}
T {When in rises, upper shares its precharge with the source drain, then the starving current} -160 -610 0 0 0.25 0.25 {}
T {empties upper and mid. A plain inverter restores mid. Its pull-up sits on vdd_sw, which the} -160 -585 0 0 0.25 0.25 {}
T {header in pg_delay feeds only while bias_en is high, so a wide standard-Vt pull-up costs no standby.} -160 -560 0 0 0.25 0.25 {}
T {4 um: recharges mid, and upper
through the cascode, in about
0.2 ns at ss_cold, so the line is
low again 1 ns after fire falls} 820 -340 0 0 0.2 0.2 {}
T {lvt, about 62 uA/um at code 0;
its drain counts in the mid charge} 820 -170 0 0 0.2 0.2 {}
T {8 um: a wider switch loads the
stage before; drops about 60 mV
at code 0, ss_cold} 820 60 0 0 0.2 0.2 {}
T {96 fingers of the 0.5/0.5 um
reference unit: about 1 mA
at code 0} 820 230 0 0 0.2 0.2 {}
T {1 um: upper is back at vdd
well inside 2 ns} 1220 -330 0 0 0.2 0.2 {}
T {about 2 fF of gate: with the
cascode and switch it fills the
source drain at switch closure} 1220 80 0 0 0.2 0.2 {}
T {standard Vt, trip near mid-supply;
16 um lifts out before mid reaches
the bottom of its ramp at ss_cold} 1560 -200 0 0 0.2 0.2 {}
T {2 um: overcomes the pull-up
as mid resets, so out falls
within about 0.1 ns} 1560 290 0 0 0.2 0.2 {}
N -160 -460 1660 -460 {lab=vdd}
N 1380 -400 1660 -400 {lab=vdd_sw}
N -160 400 1660 400 {lab=vss}
N 720 -460 720 -330 {lab=vdd}
N 720 -270 720 -180 {lab=mid}
N 720 -120 720 70 {lab=upper}
N 720 130 720 220 {lab=source}
N 720 280 720 400 {lab=vss}
N 640 -300 680 -300 {lab=in}
N 640 -150 680 -150 {lab=vcn}
N 640 100 680 100 {lab=in}
N 640 250 680 250 {lab=vbn}
N 720 -300 750 -300 {lab=vdd}
N 720 -150 750 -150 {lab=vss}
N 720 100 750 100 {lab=vss}
N 720 250 750 250 {lab=vss}
N 720 -220 800 -220 {lab=mid}
N 720 170 760 170 {lab=source}
N 1120 -460 1120 -330 {lab=vdd}
N 1120 -270 1120 -40 {lab=upper}
N 720 -40 1120 -40 {lab=upper}
N 1060 -300 1080 -300 {lab=in}
N 1120 -300 1150 -300 {lab=vdd}
N 1120 -160 1160 -160 {lab=upper}
N 1020 -40 1020 100 {lab=upper}
N 1020 100 1080 100 {lab=upper}
N 1120 70 1120 400 {lab=vss}
N 1520 -400 1520 -280 {lab=vdd_sw}
N 1520 -220 1520 220 {lab=out}
N 1520 280 1520 400 {lab=vss}
N 1520 0 1660 0 {lab=out}
N 1440 -250 1480 -250 {lab=mid}
N 1440 250 1480 250 {lab=mid}
N 1440 -250 1440 250 {lab=mid}
N 1360 0 1440 0 {lab=mid}
N 1520 -250 1550 -250 {lab=vdd}
N 1520 250 1550 250 {lab=vss}
C {iopin.sym} -160 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -380 0 1 {name=p7 lab=vdd_sw}
C {iopin.sym} -160 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=in}
C {ipin.sym} -160 -150 0 0 {name=p4 lab=vbn}
C {ipin.sym} -160 -100 0 0 {name=p5 lab=vcn}
C {opin.sym} 1660 0 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=Mreset
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -150 0 0 {name=Mcascode
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=Mswitch
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=Msource
W=48
L=0.5
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=Mprecharge
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Mreserve_upper
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=Mrestore_p
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=Mrestore_n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 640 -300 0 0 {name=l4 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 -150 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 640 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 250 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 750 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 -150 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 250 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -220 0 1 {name=l12 sig_type=std_logic lab=mid}
C {lab_pin.sym} 760 170 0 1 {name=l13 sig_type=std_logic lab=source}
C {lab_pin.sym} 1060 -300 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1150 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -160 0 1 {name=l16 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1380 -400 0 0 {name=l1 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1360 0 0 0 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1550 -250 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1550 250 0 1 {name=l20 sig_type=std_logic lab=vss}
