v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 17.5 82.5 22.5 {name=agnd dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -26 0 0 0.2 0.2 {}
T {clk} -55 14 0 0 0.2 0.2 {}
T {out} 55 -26 0 1 0.2 0.2 {}
T {agnd} 55 14 0 1 0.2 0.2 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
T {vss} 4 46 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 60 -72 0 1 0.2 0.2 {}
