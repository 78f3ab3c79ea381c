* tt_sample_2
.option seed=2
.temp 27
.param vdd=1.2
