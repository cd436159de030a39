v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_driver: tapered tap driver} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {opin.sym} -300 120 0 0 {name=p4 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mfirst_n
W=3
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
C {lab_pin.sym} 220 -30 0 0 {name=l_Mfirst_n_0 sig_type=std_logic lab=middle}
C {lab_pin.sym} 180 0 0 0 {name=l_Mfirst_n_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l_Mfirst_n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_Mfirst_n_3 sig_type=std_logic lab=vss}
T {balanced against the hvt pull-up, so a window keeps its width} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 0 0 0 {name=Mfirst_p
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l_Mfirst_p_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l_Mfirst_p_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 30 0 0 {name=l_Mfirst_p_2 sig_type=std_logic lab=middle}
C {lab_pin.sym} 640 0 0 0 {name=l_Mfirst_p_3 sig_type=std_logic lab=vdd}
T {hvt, off while asleep in the A and C copies} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Mlast_n
W=6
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
C {lab_pin.sym} 1060 -30 0 0 {name=l_Mlast_n_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l_Mlast_n_1 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1060 30 0 0 {name=l_Mlast_n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l_Mlast_n_3 sig_type=std_logic lab=vss}
T {about 30 ps into a 32 um tap gate} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 0 0 0 {name=Mlast_p
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l_Mlast_p_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 0 0 0 {name=l_Mlast_p_1 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1480 30 0 0 {name=l_Mlast_p_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l_Mlast_p_3 sig_type=std_logic lab=vdd}
T {hvt, off while asleep in the B and D copies} 1420 50 0 0 0.2 0.2 {}
