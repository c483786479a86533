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
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 17.5 82.5 22.5 {name=agnd dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
