v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vdd dir=inout}
L 4 -120 -90 -100 -90 {}
T {vdd} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vss dir=inout}
L 4 -120 -70 -100 -70 {}
T {vss} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inp dir=in}
L 4 -120 -50 -100 -50 {}
T {inp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in}
L 4 -120 -30 -100 -30 {}
T {inn} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=clk dir=in}
L 4 -120 -10 -100 -10 {}
T {clk} -95 -16 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=out dir=out}
L 4 100 90 120 90 {}
T {out} 95 84 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 115 0 0 0.2 0.2 {}
