v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_driver: tap gate driver} -60 -380 0 0 0.5 0.5 {}
T {out is low from the rise of in to the rise of off, so the window forms in the last stage.
The B and D copies take in at vdd and follow off.} -60 -340 0 0 0.25 0.25 {}
T {always on, holds on low
when in falls} 40 20 0 0 0.2 0.2 {}
T {carries the rising in edge;
sized to centre the windows} 240 20 0 0 0.2 0.2 {}
T {resets offb, so B and D
release in 30 ps} 440 -200 0 0 0.2 0.2 {}
T {closes the window as fast
as the pass gate opens it} 660 160 0 0 0.2 0.2 {}
T {holds out high while idle;
hvt, off asleep in B and D} 700 -225 0 0 0.2 0.2 {}
T {30 ps rise into the 32 um tap;
hvt, off asleep in B and D} 1040 -225 0 0 0.2 0.2 {}
T {stacked pair, 30 ps fall
into the 32 um tap} 1040 70 0 0 0.2 0.2 {}
N -60 -240 1260 -240 {lab=vdd}
N -60 240 1260 240 {lab=vss}
N -100 -100 360 -100 {lab=in}
N 160 -100 160 -90 {lab=in}
N 360 -100 360 -90 {lab=in}
N 160 -30 160 0 {lab=on}
N 360 -30 360 0 {lab=on}
N 160 0 460 0 {lab=on}
N 90 -60 120 -60 {lab=vdd}
N 160 -60 190 -60 {lab=vss}
N 290 -60 320 -60 {lab=vss}
N 360 -60 390 -60 {lab=vdd}
N 620 -240 620 -150 {lab=vdd}
N 620 -90 620 90 {lab=offb}
N 620 150 620 240 {lab=vss}
N 580 -120 580 120 {lab=off}
N -100 100 580 100 {lab=off}
N 620 0 700 0 {lab=offb}
N 620 -120 650 -120 {lab=vdd}
N 620 120 650 120 {lab=vss}
N 800 -240 800 -170 {lab=vdd}
N 1000 -240 1000 -170 {lab=vdd}
N 800 -110 800 -70 {lab=out}
N 800 -70 1000 -70 {lab=out}
N 1000 -110 1000 -10 {lab=out}
N 1000 50 1000 110 {lab=tail}
N 1000 170 1000 240 {lab=vss}
N 1000 -40 1260 -40 {lab=out}
N 730 -140 760 -140 {lab=on}
N 800 -140 830 -140 {lab=vdd}
N 930 -140 960 -140 {lab=offb}
N 1000 -140 1030 -140 {lab=vdd}
N 930 20 960 20 {lab=on}
N 1000 20 1030 20 {lab=vss}
N 930 140 960 140 {lab=offb}
N 1000 140 1030 140 {lab=vss}
C {iopin.sym} -60 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=in}
C {opin.sym} 1260 -40 0 0 {name=p4 lab=out}
C {ipin.sym} -100 100 0 0 {name=p5 lab=off}
C {sky130_fd_pr/nfet_01v8.sym} 140 -60 0 0 {name=Mpass_n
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 0 {name=Mpass_p
W=20
L=0.15
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=Moff_p
W=28
L=0.15
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=Moff_n
W=40
L=0.15
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 -140 0 0 {name=Mup_on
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -140 0 0 {name=Mup_off
W=96
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 20 0 0 {name=Mdown_on
W=40
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 980 140 0 0 {name=Mdown_off
W=40
L=0.15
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
C {lab_pin.sym} 90 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 -60 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 390 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l5 sig_type=std_logic lab=on}
C {lab_pin.sym} 650 -120 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l8 sig_type=std_logic lab=offb}
C {lab_pin.sym} 730 -140 0 0 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} 830 -140 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 -140 0 0 {name=l11 sig_type=std_logic lab=offb}
C {lab_pin.sym} 1030 -140 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 930 20 0 0 {name=l13 sig_type=std_logic lab=on}
C {lab_pin.sym} 1030 20 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 140 0 0 {name=l15 sig_type=std_logic lab=offb}
C {lab_pin.sym} 1030 140 0 1 {name=l16 sig_type=std_logic lab=vss}
