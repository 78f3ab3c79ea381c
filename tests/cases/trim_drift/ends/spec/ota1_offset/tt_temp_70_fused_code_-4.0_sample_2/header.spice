* tt_temp_70_fused_code_-4.0_sample_2
.option seed=2
.temp 70
.param vdd=1.2
