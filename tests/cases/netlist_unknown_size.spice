* a size that no sizes file gives
.subckt netlist_unknown_size a b vss
xn a b vss vss ${switch_nmos} w=${switch_q_width} l=${switch_n_length}
.ends netlist_unknown_size
