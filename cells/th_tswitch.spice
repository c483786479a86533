* track-and-hold with the analog T-switch

.subckt th_inverter a y vdd vss
xn y a vss vss ${logic_nmos} w=${logic_n_width} l=${logic_length}
xp y a vdd vdd ${logic_pmos} w=${logic_p_width} l=${logic_length}
.ends th_inverter

.subckt th_delay a y vdd vss
xn1 slow a vss vss ${logic_nmos} w=${delay_n_width} l=${delay_length}
xp1 slow a vdd vdd ${logic_pmos} w=${delay_p_width} l=${delay_length}
xn2 y slow vss vss ${logic_nmos} w=${delay_n_width} l=${delay_length}
xp2 y slow vdd vdd ${logic_pmos} w=${delay_p_width} l=${delay_length}
.ends th_delay

.subckt th_nor a b y vdd vss
xna y a vss vss ${logic_nmos} w=${logic_n_width} l=${logic_length}
xnb y b vss vss ${logic_nmos} w=${logic_n_width} l=${logic_length}
xpa stack a vdd vdd ${logic_pmos} w=${nor_p_width} l=${logic_length}
xpb y b stack vdd ${logic_pmos} w=${nor_p_width} l=${logic_length}
.ends th_nor

.subckt th_phases clk hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p vdd vss
xclock clk clk_b vdd vss th_inverter
xtrack clk_b shunt_delayed track vdd vss th_nor
xhold_p track hold_side_p vdd vss th_inverter
xhold_n hold_side_p hold_side_n vdd vss th_inverter
xinput_p hold_side_n input_side_p vdd vss th_inverter
xinput_n input_side_p input_side_n vdd vss th_inverter
xinput_delay input_side_n input_delayed vdd vss th_delay
xhold clk input_delayed hold vdd vss th_nor
xshunt_p hold shunt_p vdd vss th_inverter
xshunt_n shunt_p shunt_n vdd vss th_inverter
xshunt_delay shunt_n shunt_delayed vdd vss th_delay
.ends th_phases

.subckt th_tswitch in out clk agnd vdd vss
xphases clk hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p vdd vss th_phases

* input-side gate
xin_n1 in input_side_n mid vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xin_n2 in input_side_n mid vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xin_n3 in input_side_n mid vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xin_n4 in input_side_n mid vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xin_p1 in input_side_p mid vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xin_p2 in input_side_p mid vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xin_p3 in input_side_p mid vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xin_p4 in input_side_p mid vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}

* hold-side gate
xout_n1 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xout_n2 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xout_n3 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xout_n4 mid hold_side_n out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xout_p1 mid hold_side_p out vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xout_p2 mid hold_side_p out vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xout_p3 mid hold_side_p out vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xout_p4 mid hold_side_p out vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}

* shunt, mid to analog ground in hold
xshunt_n mid shunt_n agnd vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xshunt_p mid shunt_p agnd vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}

* dummy, half the hold-side gate, on in hold
xdummy_n1 out hold_side_p out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xdummy_n2 out hold_side_p out vss ${switch_nmos} w=${switch_n_width} l=${switch_n_length}
xdummy_p1 out hold_side_n out vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}
xdummy_p2 out hold_side_n out vdd ${switch_pmos} w=${switch_p_width} l=${switch_p_length}

xhold out vss ${capacitor} w=${capacitor_width} l=${capacitor_length}
.ends th_tswitch
