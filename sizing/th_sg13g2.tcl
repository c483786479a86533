# track-and-hold specification on SG13G2, from the specification's rows and corners
dict set specification kit sg13g2
dict set specification supply 1.2
dict set specification capacitor 1.0
dict set specification corners {tt ss ff sf fs ss_cold}

dict set specification tracking_time 1000
dict set specification tracking_accuracy 0.001
dict set specification signal_low 0.25
dict set specification signal_high 0.75

# sndr row: 64 held samples of a sine in bin 3, 1 us track and 10 us hold
dict set specification sndr 60
dict set specification sndr_margin 6
# On the sized block the relation read 1.0 dB above the extracted sndr at ss and -40 C
# (62.72 against 61.72 dB) and 2.7 dB above at ff (67.37 against 64.70 dB), so the
# crossing takes a margin of its own.
dict set specification sndr_crossing_margin 2
dict set specification sine_samples 64
dict set specification sine_bin 3
dict set specification track_time 1
dict set specification hold_time 10

dict set specification droop 1
dict set specification input_move 0.25
dict set specification leakage_ratio 20
dict set specification conductance_tolerance 0.1
dict set specification margin 0.25
