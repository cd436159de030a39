v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vdd_sw dir=inout}
L 4 -120 40 -100 40 {}
T {vdd_sw} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=in dir=in}
L 4 -120 60 -100 60 {}
T {in} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbn dir=in}
L 4 -120 80 -100 80 {}
T {vbn} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcn dir=in}
L 4 -120 100 -100 100 {}
T {vcn} -95 96 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
L 4 100 0 120 0 {}
T {out} 95 -4 0 1 0.2 0.2 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} 105 -35 0 0 0.2 0.2 {}
