* an instance of a subcircuit that is not in the file, and a width with a comma
.subckt layout_missing in out vdd vss
xgone in out vdd vss layout_gone
.ends layout_missing

.subckt layout_garbled in out vdd vss
xn in vdd out vss sky130_fd_pr__nfet_01v8 w=0,42 l=0.15
.ends layout_garbled
