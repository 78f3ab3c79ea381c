* tt_temp_0_fused_code_-4.0_sample_1
.option seed=1
.temp 0
.param vdd=1.2
