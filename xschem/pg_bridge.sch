v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_bridge: H-bridge taps and keepers} -160 -340 0 0 0.5 0.5 {}
T {Taps A and C source from the switched supply, so their leakage stops while asleep.} -160 -300 0 0 0.25 0.25 {}
T {about 250 ohm on; 32 um pfet on vdd_sw} -180 -40 0 0 0.2 0.2 {}
T {about 250 ohm on} -180 120 0 0 0.2 0.2 {}
T {minimum keeper,
holds the idle leg at ground} 250 110 0 0 0.2 0.2 {}
T {about 250 ohm on; 32 um pfet on vdd_sw} 420 -40 0 0 0.2 0.2 {}
T {about 250 ohm on} 420 120 0 0 0.2 0.2 {}
T {minimum keeper,
holds the idle leg at ground} 850 110 0 0 0.2 0.2 {}
N -60 -200 860 -200 {lab=vdd_sw}
N -60 200 860 200 {lab=vss}
N 20 -200 20 -110 {lab=vdd_sw}
N 20 -50 20 50 {lab=legp}
N 20 110 20 200 {lab=vss}
N -100 -80 -20 -80 {lab=gate_a}
N -100 80 -20 80 {lab=gate_b}
N 20 0 260 0 {lab=legp}
N 220 0 220 50 {lab=legp}
N 220 110 220 200 {lab=vss}
N 160 80 180 80 {lab=vdd}
N 20 -80 50 -80 {lab=vdd}
N 20 80 50 80 {lab=vss}
N 220 80 250 80 {lab=vss}
N 620 -200 620 -110 {lab=vdd_sw}
N 620 -50 620 50 {lab=legn}
N 620 110 620 200 {lab=vss}
N 500 -80 580 -80 {lab=gate_c}
N 500 80 580 80 {lab=gate_d}
N 620 0 860 0 {lab=legn}
N 820 0 820 50 {lab=legn}
N 820 110 820 200 {lab=vss}
N 760 80 780 80 {lab=vdd}
N 620 -80 650 -80 {lab=vdd}
N 620 80 650 80 {lab=vss}
N 820 80 850 80 {lab=vss}
C {iopin.sym} -60 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 -200 0 1 {name=p3 lab=vdd_sw}
C {iopin.sym} -60 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -80 0 0 {name=p4 lab=gate_a}
C {ipin.sym} -100 80 0 0 {name=p5 lab=gate_b}
C {ipin.sym} 500 -80 0 0 {name=p6 lab=gate_c}
C {ipin.sym} 500 80 0 0 {name=p7 lab=gate_d}
C {opin.sym} 260 0 0 0 {name=p8 lab=legp}
C {opin.sym} 860 0 0 0 {name=p9 lab=legn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=Mtap_a
W=32
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mtap_b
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=Mkeep_p
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=Mtap_c
W=32
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=Mtap_d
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=Mkeep_n
W=0.42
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
C {lab_pin.sym} 160 80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 -80 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 80 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -80 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 80 0 1 {name=l8 sig_type=std_logic lab=vss}
