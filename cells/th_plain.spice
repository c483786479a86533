* track-and-hold with a plain transmission gate of the T-switch's conductance

.subckt th_plain in out clk agnd vdd vss
xphases clk hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p dummy_n dummy_p vdd vss th_phases

* gate, with the conductance of the two series gates of th_tswitch
xgate_n1 in hold_side_n out vss ${switch_nmos} w=${plain_n_width} l=${switch_n_length}
xgate_n2 in hold_side_n out vss ${switch_nmos} w=${plain_n_width} l=${switch_n_length}
xgate_p1 in hold_side_p out vdd ${switch_pmos} w=${plain_p_width} l=${switch_p_length}
xgate_p2 in hold_side_p out vdd ${switch_pmos} w=${plain_p_width} l=${switch_p_length}

* dummy, half the gate, on in hold
xdummy_n1 out dummy_n out vss ${switch_nmos} w=${plain_n_width} l=${switch_n_length}
xdummy_p1 out dummy_p out vdd ${switch_pmos} w=${plain_p_width} l=${switch_p_length}

xhold out vss ${capacitor} w=${capacitor_width} l=${capacitor_length}
.ends th_plain
