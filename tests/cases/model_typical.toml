# Typical model parameters for the tests of the model and its benches. They come from the budgets in the
# architecture document (sections Loop and Budgets), not from a block run. The lines marked "estimate" have
# no figure there and are round numbers of the right size.

temp_c = 27.0
vref_v = 0.5

# CAPACITORS PER SIDE
cs1_f = 2.0e-12
ci1_f = 16.0e-12
cg_f = 16.0e-15
cs2a_f = 0.8e-12
cs2b_f = 0.2e-12
ci2_f = 4.8e-12
cp1_f = 1.0e-12            # beta1 = 16 / (16 + 2 + 1) in the settling budget
cp2_f = 0.3e-12            # estimate

# OTAS
a0_1 = 1000.0              # 60 dB
a0_2 = 1000.0              # estimate, same topology as ota1
tau1_s = 16.0e-9
tau2_s = 16.0e-9           # estimate
slew1_vps = 1.6e7          # estimate
slew2_vps = 1.6e7          # estimate
phase_s = 220.0e-9         # phase 2 less the gaps and the bottom-plate lag

# NOISE
# White density from the folded term of the SNDR budget, 2.8e-11 V^2 in band with beta1 = 0.841 and a unity
# gain of 12 MHz. The 1/f coefficient makes up the rest of the 6 uV rms in-band figure over 10 Hz to 7.8 kHz.
ota1_white_v2hz = 2.22e-16
ota1_flicker_v2 = 5.14e-12
ota1_unity_hz = 12.0e6
ota2_white_v2hz = 9.0e-16  # estimate, four times ota1's

# OFFSETS AND TRIM
ota1_offset_v = 0.0
trim_step_v = 0.571e-3     # 0.52 mV at 0 C, scaled to 27 C with absolute temperature
comparator_offset_v = 0.0

# GAIN CURVE AND OUTPUT LIMITS
# From the run `signoff sim signoff/boostmod.toml model_sndr --corner tt` of commit af923e9 (ota1 and ota2 extracted),
# rounded to four figures. The architecture document gives no figure for them.
k2_1 = -5.204e-4
k3_1 = 0.1864
k2_2 = -2.599e-4
k3_2 = 0.2183
limit1_high_v = 0.9384
limit1_low_v = -0.9380
limit2_high_v = 0.9664
limit2_low_v = -0.9662
