* time after clk falls from which the input may move (t_valid), about twice the
* hold-side edge at ss
.param valid=1.5n
