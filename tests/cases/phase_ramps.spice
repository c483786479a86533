.subckt th_tswitch in out clk agnd vdd vss
.param ramp=0.2n
vhold_n hold_side_n vss pwl(0 {vdd} {hold_n_off} {vdd} {hold_n_off+ramp} 0 {hold_n_on} 0 {hold_n_on+ramp} {vdd})
vhold_p hold_side_p vss pwl(0 0 {hold_p_off} 0 {hold_p_off+ramp} {vdd} {hold_p_on} {vdd} {hold_p_on+ramp} 0)
vinput_n input_side_n vss pwl(0 {vdd} {input_n_off} {vdd} {input_n_off+ramp} 0 {input_n_on} 0 {input_n_on+ramp} {vdd})
vinput_p input_side_p vss pwl(0 0 {input_p_off} 0 {input_p_off+ramp} {vdd} {input_p_on} {vdd} {input_p_on+ramp} 0)
vshunt_n shunt_n vss pwl(0 0 {shunt_n_on} 0 {shunt_n_on+ramp} {vdd} {shunt_n_off} {vdd} {shunt_n_off+ramp} 0)
vshunt_p shunt_p vss pwl(0 {vdd} {shunt_p_on} {vdd} {shunt_p_on+ramp} 0 {shunt_p_off} 0 {shunt_p_off+ramp} {vdd})
rtrack in out 1k
chold out vss 1p
.ends th_tswitch
