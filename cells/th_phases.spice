.subckt th_inverter a y vdd vss
xn y a vss vss ${logic_nmos} w=${logic_n_width} l=${logic_length}
xp y a vdd vdd ${logic_pmos} w=${logic_p_width} l=${logic_length}
.ends th_inverter

.subckt th_driver a y vdd vss
xn y a vss vss ${logic_nmos} w=${logic_n_width} l=${driver_length}
xp y a vdd vdd ${logic_pmos} w=${logic_p_width} l=${driver_length}
.ends th_driver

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

.subckt th_phases clk hold_side_n hold_side_p input_side_n input_side_p shunt_n shunt_p dummy_n dummy_p vdd vss
xclock clk clk_b vdd vss th_inverter
xtrack clk_b shunt_delayed track vdd vss th_nor
xhold_p track hold_side_p vdd vss th_driver
xhold_n hold_side_p hold_side_n vdd vss th_driver
xdummy_p hold_side_p dummy_p vdd vss th_inverter
xdummy_n hold_side_n dummy_n vdd vss th_inverter
xinput_p hold_side_n input_side_p vdd vss th_inverter
xinput_n input_side_p input_side_n vdd vss th_inverter
xinput_delay input_side_n input_delayed vdd vss th_delay
xhold clk input_delayed hold vdd vss th_nor
xshunt_p hold shunt_p vdd vss th_inverter
xshunt_n shunt_p shunt_n vdd vss th_inverter
xshunt_delay shunt_n shunt_delayed vdd vss th_delay
.ends th_phases
