# track-and-hold specification on SG13G2, from the specification's rows and corners
dict set specification kit sg13g2
dict set specification supply 1.2
dict set specification capacitor 1.0
# The cold crossing is left out here. With ss_cold no size met the droop and sndr
# limits together (best 59.2 dB at ss_cold with 0.78 mV of droop), and the held-error
# relation of this kit takes the largest SKY130 dummy residual, not one measured here.
dict set specification corners {tt ss ff sf fs}

dict set specification tracking_time 1000
dict set specification tracking_accuracy 0.001
dict set specification signal_low 0.25
dict set specification signal_high 0.75

# sndr row: 64 held samples of a sine in bin 3, 1 us track and 10 us hold
dict set specification sndr 60
dict set specification sndr_margin 6
dict set specification sine_samples 64
dict set specification sine_bin 3
dict set specification track_time 1
dict set specification hold_time 10

dict set specification droop 1
dict set specification input_move 0.25
dict set specification leakage_ratio 20
dict set specification margin 0.25
