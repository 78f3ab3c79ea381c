* tt_temp_70_fused_code_-4.0_sample_1
.option seed=1
.temp 70
.param vdd=1.2
