v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 220 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 18.5 -117.5 22.5 {name=vdd dir=inout}
T {vdd} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 38.5 -117.5 42.5 {name=vss dir=inout}
T {vss} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 58.5 -117.5 62.5 {name=iref dir=inout}
T {iref} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 78.5 -117.5 82.5 {name=en dir=in}
T {en} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 98.5 -117.5 102.5 {name=vbcg dir=out}
T {vbcg} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 118.5 -117.5 122.5 {name=vcascg dir=out}
T {vcascg} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 138.5 -117.5 142.5 {name=vcascs dir=out}
T {vcascs} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 158.5 -117.5 162.5 {name=vbcs dir=inout}
T {vbcs} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 178.5 -117.5 182.5 {name=pb dir=out}
T {pb} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 198.5 -117.5 202.5 {name=vdb dir=out}
T {vdb} -95 194 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 225 0 0 0.2 0.2 {}
