sinc3 decimator
===============

Design
------

rtl/sinc3.sv decimates boostmod's bitstream with a third-order CIC filter. Three integrators run at the 2 MHz
clock on dout, taken as 0 or 1, and three combs run at the word rate fs/R. Every register runs on the falling edge
of clk, where dout has settled, and has an asynchronous active-low reset. The integrators and combs are 28 bits
wide, which is the growth 3 log2(512) + 1 of the largest ratio, and they wrap modulo 2^28. The combs undo the
wrap, because the sinc3 sum of one word lies between 0 and R^3.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - the modulator clock
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low; word and valid go to 0
   * - dout
     - input
     - 1
     - the modulator's bit, 1 for +full scale
   * - ratio
     - input
     - 2
     - decimation ratio R: 0 = 64, 1 = 128, 2 = 256, 3 = 512
   * - word
     - output
     - 24, signed
     - decimated output; word / 2^23 is vin / vref, so 1 LSB is 2^-23 of full scale in every mode
   * - valid
     - output
     - 1
     - high for one clock period, falling edge to falling edge, for each settled word

Word format
-----------

With S the sinc3 sum of the bits over one word, word = (2S - R^3) 2^23 / R^3, rounded down, and the single value
+2^23 (all ones) saturates to 2^23 - 1. This is the mean of the bits taken as +/-1 under the sinc3 weights,
scaled to 2^23. The ratio sets how many of the 24 bits carry information:

.. list-table::
   :header-rows: 1

   * - ratio
     - R
     - Word rate
     - word
     - Resolution
   * - 0
     - 64
     - 31.25 kHz
     - S 2^6 - 2^23
     - 2^-17 FS, the six lowest bits are 0
   * - 1
     - 128
     - 15.625 kHz
     - S 2^3 - 2^23
     - 2^-20 FS, the three lowest bits are 0
   * - 2
     - 256
     - 7.8125 kHz
     - S - 2^23
     - 2^-23 FS
   * - 3
     - 512
     - 3.90625 kHz
     - floor(S / 8) - 2^23
     - 2^-23 FS, the three lowest bits of S are dropped

Timing
------

The decimation count starts at the first falling edge after reset and restarts at any falling edge that sees a
new ratio. That edge is decimation 0, and the combs take a sample every R edges after it. A word is strobed from
decimation 3 on, so its whole impulse response of 3R - 2 bits was taken at or after the restart edge. The first
word after a reset or a change of ratio therefore comes 3R clocks after the restart (384 clocks, 192 us, at
R = 128). A change of ratio drops the word that the old ratio would have given at that edge.

A word strobed at falling edge t holds the bits taken at the edges t - 3R to t - 3. The latency from the edge that
takes a word's last bit to its strobe is 3 clocks, one for each integrator. The taps are symmetric, so the group
delay from a bit to the strobe is (3R + 3) / 2 clocks. word holds its value from one strobe to the next.

The ratio pins are meant to be static, but a change in a run is safe, and the words are settled again after 3R
clocks. dout must be driven from the first falling edge after reset, because an unknown bit stays in the
integrators until the next reset.

Frequency response
------------------

The figures below come from tools/sinc3_response.py, which evaluates |sin(pi f R / fs) / (R sin(pi f / fs))|^3 at
fs = 2 MHz. The droop is given at 1 kHz and at each mode's own band edge fs/(2R). The alias attenuation is the
smallest attenuation over the bands k fs/R +/- 7.8125 kHz (k >= 1) that fold into the modulator's signal band of
fs/(2 OSR) with OSR 128.

.. list-table::
   :header-rows: 1

   * - R
     - Droop at 1 kHz
     - Band edge fs/(2R)
     - Droop at the band edge
     - Alias attenuation, 7.8125 kHz band
     - Group delay
   * - 64
     - -0.044 dB
     - 15.625 kHz
     - -11.76 dB
     - 31.4 dB
     - 97.5 clocks (48.75 us)
   * - 128
     - -0.176 dB
     - 7.8125 kHz
     - -11.77 dB
     - 11.8 dB
     - 193.5 clocks (96.75 us)
   * - 256
     - -0.706 dB
     - 3.90625 kHz
     - -11.77 dB
     - 0 dB
     - 385.5 clocks (192.75 us)
   * - 512
     - -2.872 dB
     - 1.953125 kHz
     - -11.77 dB
     - 0 dB
     - 769.5 clocks (384.75 us)

At R = 128 the band just above 7.8 kHz folds onto the top of the signal band with only 11.8 dB of attenuation,
so the user's logic should filter the words again if the top of the band is used. At R = 256 and 512 the word
rate is below twice the 7.8 kHz band, and the band folds onto itself. These modes are meant for signals within
their own band edge.

Verification
------------

sinc3_logic (tools/sinc3_logic.py) runs two Icarus testbenches:

- tb/sinc3_bench.sv drives the decimator from the real-number model (the [model] table of
  tests/cases/trim_logic.toml, with no offset). It keeps the last 3R - 2 bits and computes each expected word as
  the direct convolution with the taps of (1 + z^-1 + ... + z^-(R-1))^3, followed by the word format. Every
  strobed word must equal it exactly, and a strobe before a word has settled, a strobe between decimations, a
  settled word without a strobe or a word that changes between strobes is a failure. At a DC input the mean of
  the settled words must also agree with the input, within Cg/Cs1 times the differential peak of integrator 2
  (for the model's own DC error), the quantization bound of integrator 1 and four standard deviations of the
  averaged noise.
- tb/sinc3_reset.sv starts with every input and register unknown, resets, runs an LFSR bitstream at R = 64,
  resets again in the middle of the run and then steps through all four ratios. Every bit of word and valid that
  is unknown after reset or later in the run counts.

The cases (tests/cases/sinc3_logic.toml) are DC inputs from -0.9 to +0.9 FS at every ratio, a 1 kHz tone at
-6 dBFS at R = 128, and changes of ratio from 128 to 64 and from 256 to 512 in the middle of a run, 590 words in
all. ``signoff sim signoff/boostmod.toml sinc3_logic --out build/sinc3/logic_final`` at commit d01bd7d (RTL and model
in Icarus) gave the same figures as at e579f38:

.. list-table::
   :header-rows: 1

   * - Case
     - R
     - Words
     - Failures
     - Mean error
     - Bound
   * - r64_minus_0p9
     - 64
     - 61
     - 0
     - 0.0913 % FS
     - 0.504 % FS
   * - r64_plus_0p5
     - 64
     - 61
     - 0
     - -0.0278 % FS
     - 0.504 % FS
   * - r128_minus_0p5
     - 128
     - 41
     - 0
     - 0.0283 % FS
     - 0.455 % FS
   * - r128_zero
     - 128
     - 41
     - 0
     - -0.0004 % FS
     - 0.455 % FS
   * - r128_plus_0p9
     - 128
     - 41
     - 0
     - -0.0879 % FS
     - 0.455 % FS
   * - r256_minus_0p2
     - 256
     - 25
     - 0
     - 0.0113 % FS
     - 0.429 % FS
   * - r256_plus_0p9
     - 256
     - 25
     - 0
     - -0.0872 % FS
     - 0.429 % FS
   * - r512_minus_0p9
     - 512
     - 17
     - 0
     - 0.0866 % FS
     - 0.399 % FS
   * - r512_plus_0p3
     - 512
     - 17
     - 0
     - -0.0163 % FS
     - 0.399 % FS
   * - r128_tone_1khz
     - 128
     - 161
     - 0
     -
     -
   * - r128_to_r64
     - 128, then 64
     - 71
     - 0
     - -0.0107 % FS
     - 0.428 % FS
   * - r256_to_r512
     - 256, then 512
     - 29
     - 0
     - 0.0228 % FS
     - 0.382 % FS

The reset test printed unknown_outputs = 0. The mean error grows with the level, to about 0.09 % FS at
+/-0.9 FS, with the sign that moves the level towards zero. It is the model's own DC error, not the decimator's, whose words
match the convolution exactly. A probe of the model over 100,000 clocks at -0.9 FS put the bit mean 0.086 % FS
above the input, of which 0.062 % FS is the resonator (Cg/Cs1 times the mean of integrator 2, -40 mV) and about
0.025 % FS the leak of integrator 1 through ota1's finite gain.

The planted fault tests/faults/sinc3_integrator_one_bit_short.patch declares the third integrator one bit short. On
a patched copy of d01bd7d, the same run gave 22 failures (9 in r512_minus_0p9, 8 in r512_plus_0p3 and 5 in the 512
part of r256_to_r512), and every other case passed, because only the 512 mode reads bit 27 of the comb output.

Flow
----

sinc3_flow (``python3 tools/logic_flow.py sinc3``) runs the kit's stock OpenROAD flow for sky130hd from
flow/sinc3/, with the trim engine's settings: a 500 ns clock, CORNERS = slow fast (ss_n40C_1v28 and
ff_n40C_1v95), a 5 % derate and slang as the front end. dout arrives 20 ns after the rising edge, ratio and rst_n
20 ns, and word and valid carry a 10 ns output delay to the next falling edge, where the user's logic reads them.
``signoff sim signoff/boostmod.toml sinc3_flow --out build/sinc3/flow`` on the files of commit e579f38, pinned
to two cores, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner and path
   * - Routing violations
     - 0
     -
   * - Setup slack
     - 187.04 ns
     - slow, dout to integrator1[26], half a period from the rising edge
   * - Hold slack
     - 0.24 ns
     - fast
   * - Cell area
     - 15,992 um2
     - 2,017 cells (206 flip-flops and 525 tap cells), fill left out, 40 % of a 40,006 um2 core
   * - CPU and wall time
     - 346 s and 349 s
     - the flow's own figures; 347 CPU-s and 5 min 50 s for the whole signoff sim

The flow's ``make lvs`` fails as installed, and it is not run.
