* time after clk falls from which the input may move (t_valid)
* little margin on the landed block: an input that moves 2.5 ns after clk falls
* fails the input_valid row at ss, sf and fs
.param valid=3n
