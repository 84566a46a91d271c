v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd dir=inout}
L 4 -120 -40 -100 -40 {}
T {vdd} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
L 4 -120 40 -100 40 {}
T {vss} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=por_n dir=out}
L 4 100 0 120 0 {}
T {por_n} 95 -6 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
