* Corner parameters of the tests' transistors at tt
.param overlap_ratio = 1
+ junction_factor = {agauss(1, 0.1, 3) + mc_switch}
