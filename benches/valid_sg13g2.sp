* time after clk falls from which the input may move (t_valid), about twice the
* hold-side gate's turn-off after extraction at ss (1.75 to 2 ns)
.param valid=4n
