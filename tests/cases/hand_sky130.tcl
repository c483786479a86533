# the hand sizes of th_tswitch before the sizer's, kept as a sizes file for the tests
dict set sizes kit sky130
dict set sizes switch_nmos sky130_fd_pr__nfet_01v8_lvt
dict set sizes switch_pmos sky130_fd_pr__pfet_01v8_lvt
dict set sizes logic_nmos sky130_fd_pr__nfet_01v8
dict set sizes logic_pmos sky130_fd_pr__pfet_01v8
dict set sizes capacitor sky130_fd_pr__cap_mim_m3_1

dict set sizes switch_n_width 0.42
dict set sizes switch_n_length 0.15
dict set sizes switch_p_width 0.84
dict set sizes switch_p_length 0.5
dict set sizes input_side_n_width 0.42
dict set sizes input_side_p_width 0.84
dict set sizes plain_n_width 0.42
dict set sizes plain_p_width 0.84

dict set sizes logic_n_width 0.42
dict set sizes logic_p_width 0.84
dict set sizes nor_p_width 1.68
dict set sizes logic_length 0.15
dict set sizes delay_n_width 0.42
dict set sizes delay_p_width 0.42
dict set sizes delay_length 2
dict set sizes driver_length 0.5

dict set sizes capacitor_width 22.2
dict set sizes capacitor_length 22.2
