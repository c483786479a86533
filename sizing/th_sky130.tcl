# track-and-hold specification on SKY130, from the specification's rows and corners
dict set specification kit sky130
dict set specification supply 1.8
dict set specification capacitor 1.0
dict set specification corners {tt ss ff sf fs ss_cold}

dict set specification tracking_time 1000
dict set specification tracking_accuracy 0.001
dict set specification signal_low 0.25
dict set specification signal_high 0.75

# sndr row: 64 held samples of a sine in bin 3, 1 us track and 10 us hold
dict set specification sndr 60
dict set specification sndr_margin 6
dict set specification sndr_crossing_margin 6
dict set specification sine_samples 64
dict set specification sine_bin 3
dict set specification track_time 1
dict set specification hold_time 10

dict set specification droop 1
dict set specification input_move 0.25
dict set specification leakage_ratio 20
dict set specification conductance_tolerance 0.1
# 0.5 covers the leakage ratio, which the sizer read 1.1 to 1.6 times above the
# capacitance-only extraction on its designs.
dict set specification margin 0.5
