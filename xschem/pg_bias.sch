v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_bias: trimmed reference and cascode bias with power-down} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 120 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -300 160 0 0 {name=p5 lab=trim0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=trim1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=trim2}
C {opin.sym} -300 280 0 0 {name=p8 lab=vbn}
C {opin.sym} -300 320 0 0 {name=p9 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mswitch_base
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_Mswitch_base_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l_Mswitch_base_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l_Mswitch_base_2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 0 0 0 {name=l_Mswitch_base_3 sig_type=std_logic lab=vss}
T {always on; same drop per um as the trim switches} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=Mref_base
W=1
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
C {lab_pin.sym} 640 -30 0 0 {name=l_Mref_base_0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 0 0 0 {name=l_Mref_base_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 30 0 0 {name=l_Mref_base_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l_Mref_base_3 sig_type=std_logic lab=vss}
T {base segment, sets the code-0 current} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Mswitch_trim0
W=0.5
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
C {lab_pin.sym} 1060 -30 0 0 {name=l_Mswitch_trim0_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 0 0 0 {name=l_Mswitch_trim0_1 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1060 30 0 0 {name=l_Mswitch_trim0_2 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 1060 0 0 0 {name=l_Mswitch_trim0_3 sig_type=std_logic lab=vss}
T {scaled with its segment} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=Mref_trim0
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
C {lab_pin.sym} 1480 -30 0 0 {name=l_Mref_trim0_0 sig_type=std_logic lab=seg0}
C {lab_pin.sym} 1440 0 0 0 {name=l_Mref_trim0_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 30 0 0 {name=l_Mref_trim0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l_Mref_trim0_3 sig_type=std_logic lab=vss}
T {trim weight 1} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=Mswitch_trim1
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l_Mswitch_trim1_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1860 0 0 0 {name=l_Mswitch_trim1_1 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1900 30 0 0 {name=l_Mswitch_trim1_2 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 1900 0 0 0 {name=l_Mswitch_trim1_3 sig_type=std_logic lab=vss}
T {scaled with its segment} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=Mref_trim1
W=1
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
C {lab_pin.sym} 2320 -30 0 0 {name=l_Mref_trim1_0 sig_type=std_logic lab=seg1}
C {lab_pin.sym} 2280 0 0 0 {name=l_Mref_trim1_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 30 0 0 {name=l_Mref_trim1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l_Mref_trim1_3 sig_type=std_logic lab=vss}
T {trim weight 2} 2260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mswitch_trim2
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
C {lab_pin.sym} 220 270 0 0 {name=l_Mswitch_trim2_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 300 0 0 {name=l_Mswitch_trim2_1 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 220 330 0 0 {name=l_Mswitch_trim2_2 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 220 300 0 0 {name=l_Mswitch_trim2_3 sig_type=std_logic lab=vss}
T {scaled with its segment} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=Mref_trim2
W=2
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
C {lab_pin.sym} 640 270 0 0 {name=l_Mref_trim2_0 sig_type=std_logic lab=seg2}
C {lab_pin.sym} 600 300 0 0 {name=l_Mref_trim2_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 330 0 0 {name=l_Mref_trim2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 300 0 0 {name=l_Mref_trim2_3 sig_type=std_logic lab=vss}
T {trim weight 4} 580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=Menable_n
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
C {lab_pin.sym} 1060 270 0 0 {name=l_Menable_n_0 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1020 300 0 0 {name=l_Menable_n_1 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1060 330 0 0 {name=l_Menable_n_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 300 0 0 {name=l_Menable_n_3 sig_type=std_logic lab=vss}
T {minimum, static signal} 1000 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 300 0 0 {name=Menable_p
W=0.84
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
C {lab_pin.sym} 1480 270 0 0 {name=l_Menable_p_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 300 0 0 {name=l_Menable_p_1 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1480 330 0 0 {name=l_Menable_p_2 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1480 300 0 0 {name=l_Menable_p_3 sig_type=std_logic lab=vdd}
T {on while asleep} 1420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 300 0 0 {name=Mfeed
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l_Mfeed_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 300 0 0 {name=l_Mfeed_1 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1900 330 0 0 {name=l_Mfeed_2 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1900 300 0 0 {name=l_Mfeed_3 sig_type=std_logic lab=vdd}
T {about 150 uA while awake, charges the vcn reservoir in a few ns} 1840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=Mdiode
W=2.25
L=1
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
C {lab_pin.sym} 2320 270 0 0 {name=l_Mdiode_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2280 300 0 0 {name=l_Mdiode_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2320 330 0 0 {name=l_Mdiode_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 300 0 0 {name=l_Mdiode_3 sig_type=std_logic lab=vss}
T {sets vcn near 1.2 V, well above the cascode gate drop} 2260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mclamp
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
C {lab_pin.sym} 220 570 0 0 {name=l_Mclamp_0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 180 600 0 0 {name=l_Mclamp_1 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 220 630 0 0 {name=l_Mclamp_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l_Mclamp_3 sig_type=std_logic lab=vss}
T {grounds vcn while asleep} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=Mreserve
W=8
L=8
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
C {lab_pin.sym} 640 570 0 0 {name=l_Mreserve_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 600 0 0 {name=l_Mreserve_1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 630 0 0 {name=l_Mreserve_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l_Mreserve_3 sig_type=std_logic lab=vss}
T {gate capacitor, about 0.5 pF; vbn stays biased asleep} 580 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=Mreserve_cascode
W=5
L=5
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
C {lab_pin.sym} 1060 570 0 0 {name=l_Mreserve_cascode_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l_Mreserve_cascode_1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1060 630 0 0 {name=l_Mreserve_cascode_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l_Mreserve_cascode_3 sig_type=std_logic lab=vss}
T {gate capacitor, about 0.2 pF, holds vcn as the cascodes switch} 1000 650 0 0 0.2 0.2 {}
