# the SG13G2 hand sizes of the block before the sizer's, with the input-side gate three times
# as wide and the plain gate of equal conductance, kept as a sizes file for the tests
dict set sizes kit sg13g2
dict set sizes switch_nmos sg13_lv_nmos
dict set sizes switch_pmos sg13_lv_pmos
dict set sizes logic_nmos sg13_lv_nmos
dict set sizes logic_pmos sg13_lv_pmos
dict set sizes capacitor cap_cmim

dict set sizes switch_n_width 0.15
dict set sizes switch_n_length 0.2
dict set sizes switch_p_width 0.15
dict set sizes switch_p_length 0.4
dict set sizes input_side_n_width 0.45
dict set sizes input_side_p_width 0.45
dict set sizes plain_n_width 0.3
dict set sizes plain_p_width 0.3

dict set sizes logic_n_width 0.3
dict set sizes logic_p_width 0.6
dict set sizes nor_p_width 1.2
dict set sizes logic_length 0.13
dict set sizes delay_n_width 0.15
dict set sizes delay_p_width 0.15
dict set sizes delay_length 2
dict set sizes driver_length 0.43

dict set sizes capacitor_width 25.8
dict set sizes capacitor_length 25.8
