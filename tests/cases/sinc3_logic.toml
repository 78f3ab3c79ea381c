# The model runs with the [model] table of trim_logic.toml and no offset. Levels are fractions of full scale, and
# a case with second_ratio changes the ratio 37 clocks after its last settled word.

[[case]]
name = "r64_minus_0p9"
ratio = 64
words = 60
vin_fs = -0.9
seed = 31

[[case]]
name = "r64_plus_0p5"
ratio = 64
words = 60
vin_fs = 0.5
seed = 32

[[case]]
name = "r128_minus_0p5"
ratio = 128
words = 40
vin_fs = -0.5
seed = 33

[[case]]
name = "r128_zero"
ratio = 128
words = 40
vin_fs = 0.0
seed = 34

[[case]]
name = "r128_plus_0p9"
ratio = 128
words = 40
vin_fs = 0.9
seed = 35

[[case]]
name = "r256_minus_0p2"
ratio = 256
words = 24
vin_fs = -0.2
seed = 36

[[case]]
name = "r256_plus_0p9"
ratio = 256
words = 24
vin_fs = 0.9
seed = 37

[[case]]
name = "r512_minus_0p9"
ratio = 512
words = 16
vin_fs = -0.9
seed = 38

[[case]]
name = "r512_plus_0p3"
ratio = 512
words = 16
vin_fs = 0.3
seed = 39

# 1 kHz at -6 dBFS over ten periods
[[case]]
name = "r128_tone_1khz"
ratio = 128
words = 160
vin_fs = 0.0
amplitude_fs = 0.5
tone_hz = 1000.0
seed = 40

[[case]]
name = "r128_to_r64"
ratio = 128
words = 30
vin_fs = 0.2
second_ratio = 64
second_words = 40
seed = 41

[[case]]
name = "r256_to_r512"
ratio = 256
words = 16
vin_fs = -0.4
second_ratio = 512
second_words = 12
seed = 42
