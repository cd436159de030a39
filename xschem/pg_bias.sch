v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_bias: trimmed reference and replica cascode bias with power-down} -200 -860 0 0 0.5 0.5 {}
T {The bench current sinks through the base unit and the trim segments that trim[2:0] switch in, asleep or awake, so vbn} -200 -810 0 0 0.25 0.25 {}
T {is always biased. Each segment adds a quarter, a half or a whole base to the reference, so every code step moves 1/I of} -200 -785 0 0 0.25 0.25 {}
T {the stages alike. Every branch fed from vdd stops with bias_en. The feed sink and the replica source are copies of the} -200 -760 0 0 0.25 0.25 {}
T {reference with the same trim switches, so they carry a fixed share of the bench current at every code. Asleep, vcn rests on ground.} -200 -735 0 0 0.25 0.25 {}
T {on while asleep} 140 -270 0 0 0.2 0.2 {}
T {minimum, static signal} 140 330 0 0 0.2 0.2 {}
T {metal jumper: ibias and vbn
are one node} 460 -450 0 0 0.2 0.2 {}
T {base: one 0.5/0.5 um unit,
the finger of every copy} 440 -60 0 0 0.2 0.2 {}
T {always on, at the source side
like the trim switches, so each
sees the full supply as gate drive} 440 235 0 0 0.2 0.2 {}
T {weight 0.25: four
units in series} 740 125 0 0 0.2 0.2 {}
T {cuts its segment;
vbn stays on the rest} 740 235 0 0 0.2 0.2 {}
T {weight 0.5: two
units in series} 1040 -40 0 0 0.2 0.2 {}
T {as trim0} 1040 235 0 0 0.2 0.2 {}
T {weight 1: one unit} 1340 -60 0 0 0.2 0.2 {}
T {as trim0} 1340 235 0 0 0.2 0.2 {}
T {about 1.2 pF of gate: keeps the
wake kick under 2% at code 0} 1640 235 0 0 0.2 0.2 {}
T {hvt; holds the feed
off while asleep} 1940 -515 0 0 0.2 0.2 {}
T {20 uA from the sink} 2240 -515 0 0 0.2 0.2 {}
T {3 times the diode: 60 uA,
matched to the replica;
0.25 um long, so its leak
stays in pA} 2620 -520 0 0 0.2 0.2 {}
T {cuts the sink
while asleep} 2240 -215 0 0 0.2 0.2 {}
T {twice the base:
20 uA at every code} 1940 -15 0 0 0.2 0.2 {}
T {2 um, so each switch
drops little at 20 uA} 1940 235 0 0 0.2 0.2 {}
T {weight 0.25 of
the sink} 2240 85 0 0 0.2 0.2 {}
T {weight 0.5} 2540 -15 0 0 0.2 0.2 {}
T {weight 1} 2840 -15 0 0 0.2 0.2 {}
T {lvt, 0.42/0.15 um each, three in series:
dense enough that vcn opens the stage
cascode near where the precharged
upper node starts, even at ff_cold} 3340 -480 0 0 0.2 0.2 {}
T {cut while asleep} 3240 -165 0 0 0.2 0.2 {}
T {eight times the base:
80 uA of saturation against
the 60 uA feed, so it sits
just below saturation} 3240 -15 0 0 0.2 0.2 {}
T {8 um, so the replica
source sees little drop} 3240 235 0 0 0.2 0.2 {}
T {weight 0.25} 3540 -15 0 0 0.2 0.2 {}
T {weight 0.5} 3840 -15 0 0 0.2 0.2 {}
T {weight 1} 4140 -15 0 0 0.2 0.2 {}
T {about 0.2 pF of gate:
holds vcn as cascodes switch} 4440 235 0 0 0.2 0.2 {}
T {parks vcn on ground
while asleep} 4560 -130 0 0 0.2 0.2 {}
N -200 -600 4700 -600 {lab=vdd}
N -200 600 4700 600 {lab=vss}
N 120 -600 120 -330 {lab=vdd}
N 120 -270 120 270 {lab=enable_b}
N 120 330 120 600 {lab=vss}
N 120 0 200 0 {lab=enable_b}
N 40 -300 80 -300 {lab=bias_en}
N 40 300 80 300 {lab=bias_en}
N 120 -300 150 -300 {lab=vdd}
N 120 300 150 300 {lab=vss}
N 420 -250 1380 -250 {lab=vbn}
N 420 -280 420 -130 {lab=vbn}
N 420 -340 420 -370 {lab=ibias}
N 420 -70 420 170 {lab=base}
N 420 230 420 600 {lab=vss}
N 340 -100 380 -100 {lab=vbn}
N 340 200 380 200 {lab=vdd}
N 420 -100 450 -100 {lab=vss}
N 420 200 450 200 {lab=vss}
N 720 -250 720 -210 {lab=vbn}
N 720 -150 720 -120 {lab=trim0_1}
N 720 -60 720 -30 {lab=trim0_2}
N 720 30 720 60 {lab=trim0_3}
N 720 120 720 170 {lab=trim0_4}
N 720 230 720 600 {lab=vss}
N 640 -180 680 -180 {lab=vbn}
N 640 -90 680 -90 {lab=vbn}
N 640 0 680 0 {lab=vbn}
N 640 90 680 90 {lab=vbn}
N 640 200 680 200 {lab=trim0}
N 720 -180 750 -180 {lab=vss}
N 720 -90 750 -90 {lab=vss}
N 720 0 750 0 {lab=vss}
N 720 90 750 90 {lab=vss}
N 720 200 750 200 {lab=vss}
N 1020 -250 1020 -210 {lab=vbn}
N 1020 -150 1020 -120 {lab=trim1_1}
N 1020 -60 1020 170 {lab=trim1_2}
N 1020 230 1020 600 {lab=vss}
N 940 -180 980 -180 {lab=vbn}
N 940 -90 980 -90 {lab=vbn}
N 940 200 980 200 {lab=trim1}
N 1020 -180 1050 -180 {lab=vss}
N 1020 -90 1050 -90 {lab=vss}
N 1020 200 1050 200 {lab=vss}
N 1320 -250 1320 -130 {lab=vbn}
N 1320 -70 1320 170 {lab=trim2_1}
N 1320 230 1320 600 {lab=vss}
N 1240 -100 1280 -100 {lab=vbn}
N 1240 200 1280 200 {lab=trim2}
N 1320 -100 1350 -100 {lab=vss}
N 1320 200 1350 200 {lab=vss}
N 1540 200 1580 200 {lab=vbn}
N 1620 170 1620 600 {lab=vss}
N 1620 200 1650 200 {lab=vss}
N 1920 -600 1920 -480 {lab=vdd}
N 1920 -420 1920 -380 {lab=vcp}
N 1920 -380 2220 -380 {lab=vcp}
N 1840 -450 1880 -450 {lab=bias_en}
N 1920 -450 1950 -450 {lab=vdd}
N 2220 -600 2220 -480 {lab=vdd}
N 2220 -420 2220 -280 {lab=vcp}
N 2140 -450 2180 -450 {lab=vcp}
N 2220 -450 2250 -450 {lab=vdd}
N 2220 -330 2260 -330 {lab=vcp}
N 2520 -600 2520 -480 {lab=vdd}
N 2520 -420 2580 -420 {lab=vcn}
N 2440 -450 2480 -450 {lab=vcp}
N 2520 -450 2550 -450 {lab=vdd}
N 2140 -250 2180 -250 {lab=bias_en}
N 2220 -250 2250 -250 {lab=vss}
N 2220 -220 2220 -150 {lab=sink}
N 1920 -150 2820 -150 {lab=sink}
N 1920 -150 1920 -80 {lab=sink}
N 1920 -20 1920 170 {lab=sink_base}
N 1920 230 1920 600 {lab=vss}
N 1840 -50 1880 -50 {lab=vbn}
N 1840 200 1880 200 {lab=vdd}
N 1920 -50 1950 -50 {lab=vss}
N 1920 200 1950 200 {lab=vss}
N 2220 -150 2220 -80 {lab=sink}
N 2220 -20 2220 20 {lab=sink0_1}
N 2220 80 2220 170 {lab=sink0_2}
N 2220 230 2220 600 {lab=vss}
N 2140 -50 2180 -50 {lab=vbn}
N 2140 50 2180 50 {lab=vbn}
N 2140 200 2180 200 {lab=trim0}
N 2220 -50 2250 -50 {lab=vss}
N 2220 50 2250 50 {lab=vss}
N 2220 200 2250 200 {lab=vss}
N 2520 -150 2520 -80 {lab=sink}
N 2520 -20 2520 170 {lab=sink1}
N 2520 230 2520 600 {lab=vss}
N 2440 -50 2480 -50 {lab=vbn}
N 2440 200 2480 200 {lab=trim1}
N 2520 -50 2550 -50 {lab=vss}
N 2520 200 2550 200 {lab=vss}
N 2820 -150 2820 -80 {lab=sink}
N 2820 -20 2820 170 {lab=sink2}
N 2820 230 2820 600 {lab=vss}
N 2740 -50 2780 -50 {lab=vbn}
N 2740 200 2780 200 {lab=trim2}
N 2820 -50 2850 -50 {lab=vss}
N 2820 200 2850 200 {lab=vss}
N 3220 -510 3280 -510 {lab=vcn}
N 3140 -480 3180 -480 {lab=vcn}
N 3140 -480 3140 -300 {lab=vcn}
N 3140 -390 3180 -390 {lab=vcn}
N 3140 -300 3180 -300 {lab=vcn}
N 3220 -450 3220 -420 {lab=replica_upper}
N 3220 -360 3220 -330 {lab=replica_lower}
N 3220 -270 3220 -230 {lab=replica_cascode}
N 3220 -480 3250 -480 {lab=vss}
N 3220 -390 3250 -390 {lab=vss}
N 3220 -300 3250 -300 {lab=vss}
N 3140 -200 3180 -200 {lab=bias_en}
N 3220 -200 3250 -200 {lab=vss}
N 3220 -170 3220 -80 {lab=replica}
N 3220 -120 4120 -120 {lab=replica}
N 3220 -20 3220 170 {lab=replica_base}
N 3220 230 3220 600 {lab=vss}
N 3140 -50 3180 -50 {lab=vbn}
N 3140 200 3180 200 {lab=vdd}
N 3220 -50 3250 -50 {lab=vss}
N 3220 200 3250 200 {lab=vss}
N 3520 -120 3520 -80 {lab=replica}
N 3520 -20 3520 170 {lab=replica0}
N 3520 230 3520 600 {lab=vss}
N 3440 -50 3480 -50 {lab=vbn}
N 3440 200 3480 200 {lab=trim0}
N 3520 -50 3550 -50 {lab=vss}
N 3520 200 3550 200 {lab=vss}
N 3820 -120 3820 -80 {lab=replica}
N 3820 -20 3820 170 {lab=replica1}
N 3820 230 3820 600 {lab=vss}
N 3740 -50 3780 -50 {lab=vbn}
N 3740 200 3780 200 {lab=trim1}
N 3820 -50 3850 -50 {lab=vss}
N 3820 200 3850 200 {lab=vss}
N 4120 -120 4120 -80 {lab=replica}
N 4120 -20 4120 170 {lab=replica2}
N 4120 230 4120 600 {lab=vss}
N 4040 -50 4080 -50 {lab=vbn}
N 4040 200 4080 200 {lab=trim2}
N 4120 -50 4150 -50 {lab=vss}
N 4120 200 4150 200 {lab=vss}
N 4340 200 4380 200 {lab=vcn}
N 4420 170 4420 600 {lab=vss}
N 4420 200 4450 200 {lab=vss}
N 4340 -100 4380 -100 {lab=enable_b}
N 4420 -100 4450 -100 {lab=vss}
N 4420 -130 4420 -160 {lab=vcn}
N 4420 -70 4420 -40 {lab=vss}
N 4600 -300 4700 -300 {lab=vcn}
N 4600 -200 4700 -200 {lab=vbn}
C {iopin.sym} -200 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 600 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -250 0 1 {name=p3 lab=ibias}
C {ipin.sym} -200 -150 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=trim0}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=trim1}
C {ipin.sym} -200 0 0 0 {name=p7 lab=trim2}
C {opin.sym} 4700 -200 0 0 {name=p8 lab=vbn}
C {opin.sym} 4700 -300 0 0 {name=p9 lab=vcn}
C {sky130_fd_pr/res_generic_m1.sym} 420 -310 0 0 {name=Rjumper
W=1
L=1
model=res_generic_m1
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=Menable_p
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
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=Menable_n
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Mref_base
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
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mswitch_base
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=Mref_trim0_1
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -90 0 0 {name=Mref_trim0_2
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
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mref_trim0_3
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
C {sky130_fd_pr/nfet_01v8.sym} 700 90 0 0 {name=Mref_trim0_4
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
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Mswitch_trim0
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=Mref_trim1_1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -90 0 0 {name=Mref_trim1_2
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mswitch_trim1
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=Mref_trim2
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=Mswitch_trim2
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Mreserve
W=8
L=20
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -450 0 0 {name=Mfeed_off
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
model=pfet_01v8_hvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -450 0 0 {name=Mfeed_diode
W=2
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 -450 0 0 {name=Mfeed
W=6
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=Msink_enable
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -50 0 0 {name=Msink_base
W=1
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=Msink_switch_base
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 -50 0 0 {name=Msink_trim0_1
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=Msink_trim0_2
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=Msink_switch_trim0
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 -50 0 0 {name=Msink_trim1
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=Msink_switch_trim1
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
C {sky130_fd_pr/nfet_01v8.sym} 2800 -50 0 0 {name=Msink_trim2
W=1
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=Msink_switch_trim2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -480 0 0 {name=Mreplica_cascode_top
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -390 0 0 {name=Mreplica_cascode_middle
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -300 0 0 {name=Mreplica_cascode_bottom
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=Mreplica_switch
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
C {sky130_fd_pr/nfet_01v8.sym} 3200 -50 0 0 {name=Mreplica_base
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=Mreplica_switch_base
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 3500 -50 0 0 {name=Mreplica_trim0
W=1
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=Mreplica_switch_trim0
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 3800 -50 0 0 {name=Mreplica_trim1
W=2
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=Mreplica_switch_trim1
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 4100 -50 0 0 {name=Mreplica_trim2
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 4100 200 0 0 {name=Mreplica_switch_trim2
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=Mreserve_cascode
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
C {sky130_fd_pr/nfet_01v8.sym} 4400 -100 0 0 {name=Mhold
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
C {lab_pin.sym} 40 -300 0 0 {name=l1 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 40 300 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 150 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 1 {name=l5 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 420 -370 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 -100 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -250 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 -180 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 -90 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 0 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 90 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 200 0 0 {name=l12 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 750 -180 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 -90 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 0 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 90 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -180 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 -90 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 200 0 0 {name=l16 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1050 -180 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 -90 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -100 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 200 0 0 {name=l20 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1350 -100 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1650 200 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -450 0 0 {name=l24 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1950 -450 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 -450 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2250 -450 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -330 0 1 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2440 -450 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2550 -450 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -420 0 1 {name=l31 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2140 -250 0 0 {name=l32 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2250 -250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -150 0 1 {name=l34 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1840 -50 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1840 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1950 -50 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -50 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2140 50 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2140 200 0 0 {name=l40 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2250 -50 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 50 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -50 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2440 200 0 0 {name=l44 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2550 -50 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2550 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 -50 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2740 200 0 0 {name=l48 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2850 -50 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 200 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 -510 0 1 {name=l51 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3140 -480 0 0 {name=l52 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3250 -480 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 -390 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 -300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 -200 0 0 {name=l55 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 3250 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 -120 0 1 {name=l57 sig_type=std_logic lab=replica}
C {lab_pin.sym} 3140 -50 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3140 200 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3250 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3250 200 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 -50 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3440 200 0 0 {name=l63 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3550 -50 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3550 200 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 -50 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3740 200 0 0 {name=l67 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3850 -50 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3850 200 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 -50 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4040 200 0 0 {name=l71 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 4150 -50 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4150 200 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 200 0 0 {name=l74 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4450 200 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 -100 0 0 {name=l75 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 4450 -100 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 -160 0 1 {name=l77 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4420 -40 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4600 -300 0 0 {name=l79 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4600 -200 0 0 {name=l80 sig_type=std_logic lab=vbn}
