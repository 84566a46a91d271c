v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
L 4 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
L 4 -120 -60 -100 -60 {}
T {vss} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in dir=in}
L 4 -120 -40 -100 -40 {}
T {in} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=hold dir=out}
L 4 100 80 120 80 {}
T {hold} 95 74 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdb dir=in}
L 4 -120 0 -100 0 {}
T {vdb} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=nbd dir=in}
L 4 -120 20 -100 20 {}
T {nbd} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=det_en dir=in}
L 4 -120 40 -100 40 {}
T {det_en} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=det_clamp dir=in}
L 4 -120 60 -100 60 {}
T {det_clamp} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=det_rst dir=in}
L 4 -120 80 -100 80 {}
T {det_rst} -95 74 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=os5 dir=in}
L 4 100 -80 120 -80 {}
T {os5} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=os4 dir=in}
L 4 100 -60 120 -60 {}
T {os4} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=os3 dir=in}
L 4 100 -40 120 -40 {}
T {os3} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=os2 dir=in}
L 4 100 -20 120 -20 {}
T {os2} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=os1 dir=in}
L 4 100 0 120 0 {}
T {os1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=os0 dir=in}
L 4 100 20 120 20 {}
T {os0} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=oshalf dir=in}
L 4 100 40 120 40 {}
T {oshalf} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
