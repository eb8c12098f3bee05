* Model library of the second check's tests
.lib tt
.param mc_switch=0
.include corner_tt.spice
.include fets.spice
.endl tt

.lib ss
.param mc_switch=0
.include corner_ss.spice
.include fets.spice
.endl ss
