* Corner parameters of the tests' transistors at ss
.param overlap_ratio = 0.5
+ junction_factor = {agauss(1.2, 0.1, 3) + mc_switch}
