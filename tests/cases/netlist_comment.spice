* an ngspice comment after a device
.subckt netlist_comment a b vss
xn a b vss vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length} $ one finger
.ends netlist_comment
