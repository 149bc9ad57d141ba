* ff, 1.98 V, 125 C, res low
.param corner_factor=1
.include CASES/parameters_res_low.spice
.option seed=1
.temp 125
.param vdd=1.98
