# Model parameters for the trim bench: the block parameters at tt that model_sndr printed in the run
# `signoff sim signoff/boostmod.toml model_sndr --corner tt` of commit f49cbce (ota1 extracted, trim half units on
# their own bank), rounded to four figures. ota1_offset_v is left out because every case sets its own.

[model]
temp_c = 27.0
vref_v = 0.5
cs1_f = 2.060e-12
ci1_f = 16.48e-12
cg_f = 16.02e-15
cs2a_f = 0.8242e-12
cs2b_f = 0.2060e-12
ci2_f = 4.945e-12
cp1_f = 1.411e-12
cp2_f = 0.2979e-12
a0_1 = 905.4
a0_2 = 1283.0
tau1_s = 19.76e-9
tau2_s = 14.19e-9
slew1_vps = 11.35e6
slew2_vps = 10.35e6
phase_s = 244.4e-9
ota1_white_v2hz = 2.790e-16
ota1_flicker_v2 = 1.154e-12
ota1_unity_hz = 9.328e6
ota2_white_v2hz = 8.453e-16
trim_step_v = 0.6339e-3
comparator_offset_v = 0.0               # -0.08 uV in that run, below the bisection's resolution
# from the run of commit af923e9 at tt, which added them
k2_1 = -5.204e-4
k3_1 = 0.1864
k2_2 = -2.599e-4
k3_2 = 0.2183
limit1_high_v = 0.9384
limit1_low_v = -0.9380
limit2_high_v = 0.9664
limit2_low_v = -0.9662

# Offsets of ota1 in mV. The trim range is +/-9.51 mV at this step.
[[case]]
name = "negative_beyond_range"
ota1_offset_mv = -12.0
seed = 11

[[case]]
name = "negative_8mv"
ota1_offset_mv = -8.0
seed = 12

[[case]]
name = "negative_5p3mv"
ota1_offset_mv = -5.3
seed = 13

[[case]]
name = "negative_2p9mv"
ota1_offset_mv = -2.9
seed = 14

[[case]]
name = "negative_half_step"
ota1_offset_mv = -0.3
seed = 15

[[case]]
name = "negative_small"
ota1_offset_mv = -0.1
seed = 16

[[case]]
name = "zero"
ota1_offset_mv = 0.0
seed = 17

[[case]]
name = "positive_small"
ota1_offset_mv = 0.13
seed = 18

[[case]]
name = "positive_1p1mv"
ota1_offset_mv = 1.1
seed = 19

[[case]]
name = "positive_3p7mv"
ota1_offset_mv = 3.7
seed = 20

[[case]]
name = "positive_6p2mv"
ota1_offset_mv = 6.2
seed = 21

[[case]]
name = "positive_8mv"
ota1_offset_mv = 8.0
seed = 22

[[case]]
name = "positive_8p4mv"
ota1_offset_mv = 8.4
seed = 23

[[case]]
name = "positive_beyond_range"
ota1_offset_mv = 12.0
seed = 24

# Written inside the +/-10.58 mV range of the 0.705 mV step. The 0.634 mV step puts both beyond the range, so the
# bench expects the full code and a residual of 0.79 mV. The 9.3 mV cases keep the full code inside the range.
[[case]]
name = "negative_10p3mv"
ota1_offset_mv = -10.3
seed = 25

[[case]]
name = "positive_10p3mv"
ota1_offset_mv = 10.3
seed = 26

[[case]]
name = "negative_9p3mv"
ota1_offset_mv = -9.3
seed = 27

[[case]]
name = "positive_9p3mv"
ota1_offset_mv = 9.3
seed = 28
