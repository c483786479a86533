* a width whose brace is never closed
.subckt netlist_open_brace a b vss
xn a b vss vss ${switch_nmos} w=${switch_n_width l=${switch_n_length}
.ends netlist_open_brace
