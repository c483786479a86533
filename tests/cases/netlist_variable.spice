* a width without its braces
.subckt netlist_variable a b vss
xn a b vss vss ${switch_nmos} w=$foo l=${switch_n_length}
.ends netlist_variable
