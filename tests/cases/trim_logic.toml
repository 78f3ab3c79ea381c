# Typical parameters of the modulator model for the trim bench. They come from the architecture's typical
# budget until a tt run of the block parameters exists. Lines marked "estimate" are not in the budget.

[model]
temp_c = 27.0
vref_v = 0.5
cs1_f = 2.0e-12
ci1_f = 16.0e-12
cg_f = 16.0e-15
cs2a_f = 0.8e-12
cs2b_f = 0.2e-12
ci2_f = 4.8e-12
cp1_f = 1.0e-12                  # from beta = 16/(16 + 2 + 1) in the settling budget
cp2_f = 0.375e-12                # estimate, cp1_f scaled by ota2's share of ota1's current (30 of 80 uA)
a0_1 = 1000.0                    # 60 dB
a0_2 = 1000.0                    # estimate, the same topology scaled down
tau1_s = 16.0e-9
tau2_s = 16.0e-9                 # estimate, the bound of integrator 1
slew1_vps = 12.0e6               # estimate, 15 uA tail over 2.5 pF, both sides
slew2_vps = 12.0e6               # estimate, as ota1
phase_s = 240.0e-9
ota1_white_v2hz = 2.3e-15        # half of the 6 uV rms in-band budget
ota1_flicker_v2 = 2.7e-12        # the other half, over 10 Hz to 7.8 kHz
ota1_unity_hz = 12.0e6
ota2_white_v2hz = 1.0e-14        # estimate
trim_step_v = 0.5714e-3          # 0.52 mV at 0 C scaled to 27 C by absolute temperature
comparator_offset_v = 0.0        # typical, without mismatch

# Offsets of ota1 in mV. The trim range is +/-8.57 mV at this step.
[[case]]
name = "negative_beyond_range"
ota1_offset_mv = -12.0
seed = 11

[[case]]
name = "negative_8mv"
ota1_offset_mv = -8.0
seed = 12

[[case]]
name = "negative_9p28_steps"
ota1_offset_mv = -5.3
seed = 13

[[case]]
name = "negative_5p08_steps"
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
name = "positive_1p93_steps"
ota1_offset_mv = 1.1
seed = 19

[[case]]
name = "positive_6p48_steps"
ota1_offset_mv = 3.7
seed = 20

[[case]]
name = "positive_10p85_steps"
ota1_offset_mv = 6.2
seed = 21

[[case]]
name = "positive_8mv"
ota1_offset_mv = 8.0
seed = 22

[[case]]
name = "positive_range_edge"
ota1_offset_mv = 8.4
seed = 23

[[case]]
name = "positive_beyond_range"
ota1_offset_mv = 12.0
seed = 24
