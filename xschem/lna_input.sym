v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 18.5 -117.5 22.5 {name=rfin dir=inout}
T {rfin} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 38.5 -117.5 42.5 {name=x dir=inout}
T {x} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 58.5 -117.5 62.5 {name=gcs dir=inout}
T {gcs} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 78.5 -117.5 82.5 {name=vbcs dir=in}
T {vbcs} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 98.5 -117.5 102.5 {name=vss dir=inout}
T {vss} -95 94 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
