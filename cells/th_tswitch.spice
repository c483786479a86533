* track-and-hold with the analog T-switch

.subckt th_tswitch in out clk agnd vdd vss
xphases clk hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p dummy_n dummy_p vdd vss th_phases

* input-side gate
xinput_side_n1 in input_side_n mid vss ${switch_nmos} w=${input_side_n_width} l=${switch_n_length}
xinput_side_n2 in input_side_n mid vss ${switch_nmos} w=${input_side_n_width} l=${switch_n_length}
xinput_side_n3 in input_side_n mid vss ${switch_nmos} w=${input_side_n_width} l=${switch_n_length}
xinput_side_n4 in input_side_n mid vss ${switch_nmos} w=${input_side_n_width} l=${switch_n_length}
xinput_side_p1 in input_side_p mid vdd ${switch_pmos} w=${input_side_p_width} l=${switch_p_length}
xinput_side_p2 in input_side_p mid vdd ${switch_pmos} w=${input_side_p_width} l=${switch_p_length}
xinput_side_p3 in input_side_p mid vdd ${switch_pmos} w=${input_side_p_width} l=${switch_p_length}
xinput_side_p4 in input_side_p mid vdd ${switch_pmos} w=${input_side_p_width} l=${switch_p_length}

* hold-side gate
xhold_side_n1 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xhold_side_n2 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xhold_side_n3 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xhold_side_n4 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xhold_side_p1 mid hold_side_p out ${hold_side_p_body} ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xhold_side_p2 mid hold_side_p out ${hold_side_p_body} ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xhold_side_p3 mid hold_side_p out ${hold_side_p_body} ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xhold_side_p4 mid hold_side_p out ${hold_side_p_body} ${switch_pmos} w=${switch_p_width} l=${switch_p_length}

* shunt, mid to analog ground in hold
xshunt_n mid shunt_n agnd vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xshunt_p mid shunt_p agnd vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}

* dummy, half the hold-side gate, on in hold
xdummy_n1 out dummy_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xdummy_n2 out dummy_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xdummy_p1 out dummy_p out ${dummy_p_body} ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xdummy_p2 out dummy_p out ${dummy_p_body} ${switch_pmos} w=${switch_p_width} l=${switch_p_length}

xhold out vss ${capacitor} w=${capacitor_width} l=${capacitor_length}
.ends th_tswitch
