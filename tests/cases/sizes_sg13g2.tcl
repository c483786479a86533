# every size at the sg13g2 minimum
dict set sizes kit sg13g2
dict set sizes switch_nmos sg13_lv_nmos
dict set sizes switch_pmos sg13_lv_pmos
dict set sizes logic_nmos sg13_lv_nmos
dict set sizes logic_pmos sg13_lv_pmos
dict set sizes capacitor cap_cmim

dict set sizes switch_n_width 0.15
dict set sizes switch_n_length 0.13
dict set sizes switch_p_width 0.15
dict set sizes switch_p_length 0.13
dict set sizes input_side_n_width 0.15
dict set sizes input_side_p_width 0.15
dict set sizes plain_n_width 0.15
dict set sizes plain_p_width 0.15

dict set sizes logic_n_width 0.15
dict set sizes logic_p_width 0.15
dict set sizes nor_p_width 0.15
dict set sizes logic_length 0.13
dict set sizes delay_n_width 0.15
dict set sizes delay_p_width 0.15
dict set sizes delay_length 0.13
dict set sizes driver_length 0.5

dict set sizes capacitor_width 2.0
dict set sizes capacitor_length 2.0
