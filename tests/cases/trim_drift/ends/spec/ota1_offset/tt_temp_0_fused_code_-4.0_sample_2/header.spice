* tt_temp_0_fused_code_-4.0_sample_2
.option seed=2
.temp 0
.param vdd=1.2
