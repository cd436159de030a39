v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_delay_stage: current-starved stage, rising edge starved} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vcn}
C {opin.sym} -300 200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mreset
W=0.6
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
C {lab_pin.sym} 220 -30 0 0 {name=l_Mreset_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l_Mreset_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l_Mreset_2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=l_Mreset_3 sig_type=std_logic lab=vdd}
T {unstarved reset of mid; on while asleep} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=Mcascode
W=4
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
C {lab_pin.sym} 640 -30 0 0 {name=l_Mcascode_0 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 0 0 0 {name=l_Mcascode_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 640 30 0 0 {name=l_Mcascode_2 sig_type=std_logic lab=upper}
C {lab_pin.sym} 640 0 0 0 {name=l_Mcascode_3 sig_type=std_logic lab=vss}
T {shared drain keeps mid small; grounded vcn cuts the stage} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Mprecharge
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l_Mprecharge_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l_Mprecharge_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 30 0 0 {name=l_Mprecharge_2 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1060 0 0 0 {name=l_Mprecharge_3 sig_type=std_logic lab=vdd}
T {minimum; sets upper between pulses so each edge starts alike} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=Mswitch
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
C {lab_pin.sym} 1480 -30 0 0 {name=l_Mswitch_0 sig_type=std_logic lab=upper}
C {lab_pin.sym} 1440 0 0 0 {name=l_Mswitch_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 1480 30 0 0 {name=l_Mswitch_2 sig_type=std_logic lab=source}
C {lab_pin.sym} 1480 0 0 0 {name=l_Mswitch_3 sig_type=std_logic lab=vss}
T {small drop at the starving current} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=Msource
W=48
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l_Msource_0 sig_type=std_logic lab=source}
C {lab_pin.sym} 1860 0 0 0 {name=l_Msource_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 30 0 0 {name=l_Msource_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l_Msource_3 sig_type=std_logic lab=vss}
T {48 times the base segment: about 400 uA at code 0 with the cascode} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=Mrestore_n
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
C {lab_pin.sym} 2320 -30 0 0 {name=l_Mrestore_n_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 2280 0 0 0 {name=l_Mrestore_n_1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2320 30 0 0 {name=l_Mrestore_n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l_Mrestore_n_3 sig_type=std_logic lab=vss}
T {small, keeps mid light} 2260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 300 0 0 {name=Mrestore_p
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
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l_Mrestore_p_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l_Mrestore_p_1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 330 0 0 {name=l_Mrestore_p_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 300 0 0 {name=l_Mrestore_p_3 sig_type=std_logic lab=vdd}
T {hvt, off while asleep; drives the starved edge of out into about 15 fF} 160 350 0 0 0.2 0.2 {}
