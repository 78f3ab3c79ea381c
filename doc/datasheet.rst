boostmod datasheet
==================

Design
------

boostmod is a SKY130 hard macro that digitises the sensed output voltage or current of a 1.2 V buck domain. It is a
fully differential, second-order, 1-bit switched-capacitor delta-sigma modulator. It samples at 2 MHz with an
oversampling ratio of 128, which gives a 7.8 kHz band, and its full scale is +/-0.5 V differential about a 0.5 V
input common mode (refp - refn).

Two delaying SC integrators in the Boser-Wooley form feed a StrongARM comparator and an SR latch. Integrator 1
samples the input on 2 pF per side (a1 = b1 = 1/8) and integrator 2 has a2 = 1/6 and b2 = 1/24. A 16 fF
resonator branch from integrator 2 back into integrator 1 moves the NTF zeros into the band. The coefficients keep
both integrator outputs inside the 0.25 to 0.75 V switch window up to 0.9 of full scale, which is the stated stable
input range.

Every sampling, DAC, resonator and SC CMFB switch is a single nfet_01v8_lvt. Eight clock-boost drivers lift their
gates to VDD(1 + k), with k = 0.453 at tt. Each driver has a cross-coupled g5v0d10v5 doubler that recharges a MIM
bootstrap capacitor. The switches therefore stay fast at 1.14 V, while no 1.8 V device sees more than 1.95 V (at
most 1.930 V, in an overload at ff_hot_caphigh).

The first integrator's OTA (ota1) is a two-stage Miller-compensated amplifier with a common-centroid pfet_01v8_lvt
input pair at 0.3 V common mode, a 0.6 V output common mode and an SC CMFB. Its first-stage loads carry a 5-bit
sign-magnitude current trim, whose bits are pins. ota2 has the same two-stage structure and SC CMFB without the
trim, with 3.75 uA a side in its pair against 12.5 uA in ota1.

ota1, ota2 and the clock-boost driver are drawn in Magic, and every figure below that involves them comes from
their extracted layouts (capacitance only). The clock generator, the SC networks, the comparator, the bias, the
references and the power-on reset are schematics with junction areas and estimated wire loads.

A power-on reset holds both integrators for 2 to 3 us after a supply step, and until shortly after the end of a
slower ramp. It shorts Ci1 and Ci2 and ties each OTA's CMFB node to its outputs, so no node is dragged below
ground while the bias and the common-mode loops come up. The reset also starts again whenever the output common
mode of either OTA rises above 0.85 to 0.89 V, and holds until a ramp time after both are back under it, so the
outputs never fall from a rail onto floating summing nodes. An overload keeps the output common modes under
0.72 V, and the trip stays off there. dout is not valid until the reset has ended and the loop has settled.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Drawn block
     - Area
     - Construction
   * - ota1
     - 58,134 um2
     - common-centroid input pair with dummies, interdigitated loads and second stage, trim DAC rows, MIM rows
   * - ota2
     - 26,946 um2
     - the same construction as ota1, without the trim DAC
   * - boost (eight in the macro)
     - 11,199 um2
     - g5v0d10v5 devices in their own guard rings, the doubler as one mirrored strip, three MIM capacitors

.. image:: ota1_layout.png
   :width: 60 %

.. image:: ota2_layout.png
   :width: 45 %

.. image:: boost_layout.png
   :width: 30 %

.. image:: modulator_tt.png
   :width: 70 %

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V, 0 V
     -
   * - inp, inn
     - input
     - 0.5 V common mode, within +/-0.9 FS
     - sensed signal
   * - refp, refn
     - input
     - 0.75 V, 0.25 V
     - references, which also feed a 9.6 uA divider string
   * - ibias
     - input
     - 5 uA into the pin, pin at about 0.56 V
     - bias current
   * - clk
     - input
     - 2 MHz, 50 % duty
     - sampling clock, phase 1 while high. It may stop low with the supply up and restart. A stop with clk high has
       not been simulated.
   * - test
     - input
     - 1 shorts the input
     - trim test mode, changed only while clk is low
   * - trim[4:0]
     - input
     - sign-magnitude
     - offset trim; trim[4] = 1 lowers the count of ones
   * - dout
     - output
     - CMOS
     - bitstream, 1 for a positive input, valid at the falling edge of clk

The testbenches drive inp and inn through 1 kOhm with 10 pF at each pin, refp and refn through 100 Ohm with 100 pF,
clk with 1 ns edges through 100 Ohm, and ibias from 5.56 V through 1 MOhm. dout drives 20 fF.

Performance
-----------

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.26 V,
70 C, resistors and capacitors low). The boost rows are also judged at ss_cold_caplow and ff_hot_caphigh, where the
capacitor corner works against the boosted level. Mismatch rows draw 20 samples with fixed seeds at ss_cold and
ff_hot.

Unless a row says otherwise, the figures come from ``.ci/run`` on a clean clone of commit f215038, in which every
row of boostmod, ota1, ota2 and boost was met but the stretch figure, and all four ended SIGNOFF PASS. The source column says whether a figure comes from the model, the schematic or the extracted layout.
"Schematic, drawn blocks extracted" is the whole macro with ota1, ota2 and the eight drivers extracted.
Noise figures are estimates from .noise, because ngspice has no periodic noise analysis.
The ota1 noise alone comes from run noise of the corrected ota1_alone bench at tt, ss_cold and ff_hot (3.16, 3.06 and
3.35 uV rms), on which halving the 10 Hz frequency step moves the figure by less than 0.0001 %. The earlier
4.74 uV of the sign-off run came from 1 MH hold chokes that resonated with the integrator capacitors in the band.

.. list-table::
   :header-rows: 1
   :widths: 24 11 13 16 14 22

   * - Figure
     - Limit
     - Value
     - Worst corner
     - Source
     - Run
   * - Density error at -0.5, 0 and +0.5 FS
     - at most 1 % FS
     - 0.1442 % FS
     - tt, +0.5 FS
     - schematic, drawn blocks extracted
     - modulator_dc, f215038
   * - Density error at -0.5, 0 and +0.5 FS, three corners
     - at most 2 % FS
     - 0.1442 % FS
     - tt, +0.5 FS
     - schematic, drawn blocks extracted
     - modulator_dc, f215038
   * - Density error at -0.9 and +0.9 FS
     - none
     - 0.433 % FS
     - tt, -0.9 FS
     - schematic, drawn blocks extracted
     - ``make swing``, 897663e
   * - Integrator levels at the phase ends, -0.9 and +0.9 FS
     - 0.25 to 0.75 V
     - 0.4971 to 0.7139 V
     - tt
     - schematic, drawn blocks extracted
     - ``make swing``, 897663e
   * - Total power
     - at most 380 uW
     - 184.25 uW
     - tt, 0 FS
     - schematic, drawn blocks extracted
     - modulator_dc, f215038
   * - Lowest boosted gate high
     - at least 1.60 V
     - 1.6252 V
     - ss_cold_caplow
     - schematic, drawn blocks extracted
     - boost, f215038
   * - Highest boosted gate level
     - at most 1.90 V
     - 1.8716 V
     - ff_hot_caphigh
     - schematic, drawn blocks extracted
     - boost, f215038
   * - Largest voltage on a 1.8 V device
     - at most 1.95 V
     - 1.8716 V
     - ff_hot_caphigh
     - schematic, drawn blocks extracted
     - boost, f215038
   * - Largest voltage on a 1.8 V device, outputs at either rail at a supply step
     - at most 1.95 V
     - 1.8747 V
     - ff_hot_caphigh, from 0 V
     - schematic, drawn blocks extracted
     - cmfb_start, cd237a1
   * - Largest voltage on a 1.8 V device, outputs at either rail with the supply up and the reset ended
     - at most 1.95 V
     - 1.8711 V
     - ff_hot_caphigh, from 0 V
     - schematic, drawn blocks extracted
     - cmfb_start, cd237a1
   * - Input offset before trim
     - at most 7.5 mV
     - 2.7454 mV
     - ff_hot, sample 8 of 20
     - schematic, drawn blocks extracted
     - ota1_offset, f215038
   * - Residual offset, code chosen at the corner
     - at most 0.5 mV
     - 0.325 mV
     - ff_hot, sample 2 of 20
     - schematic, drawn blocks extracted
     - ota1_offset, f215038
   * - Trim range, smaller side
     - at least 7.5 mV
     - 8.1544 mV
     - ss_cold, sample 10 of 20
     - schematic, drawn blocks extracted
     - ota1_offset, f215038
   * - Residual offset at 0 C and 70 C, code fused at 27 C
     - none
     - 0.383 mV at 0 C, 0.285 mV at 70 C
     - tt, sample 9 of 20
     - schematic, drawn blocks extracted
     - ``make trim-drift``
   * - ota1 input noise, 10 Hz to 7.8 kHz, in the macro
     - at most 10 uV rms
     - 3.454 uV rms
     - ff_hot
     - schematic, drawn blocks extracted
     - ota1_noise, f215038
   * - ota1 input noise, 10 Hz to 7.8 kHz, alone
     - at most 10 uV rms
     - 3.400388 uV rms
     - ff_hot
     - extracted
     - ota1_alone, f215038
   * - Integrator 1 phase margin
     - at least 55 deg
     - 68.99 deg
     - ss_cold
     - schematic, drawn blocks extracted
     - int1_loop, f215038
   * - Integrator 1 common-mode phase margin
     - at least 55 deg
     - 78.57 deg
     - ff_hot
     - schematic, drawn blocks extracted
     - int1_loop, f215038
   * - Integrator 2 phase margin
     - at least 55 deg
     - 74.45 deg
     - ff_hot
     - schematic, drawn blocks extracted
     - int2_loop, f215038
   * - Integrator 2 common-mode phase margin
     - at least 55 deg
     - 99.22 deg
     - ff_hot
     - schematic, drawn blocks extracted
     - int2_loop, f215038
   * - ota2 phase margin alone
     - at least 55 deg
     - 74.41 deg
     - ff_hot
     - extracted
     - ota2_alone, f215038
   * - Boosted gate high of the drawn driver alone
     - at least 1.60 V
     - 1.6422 V
     - ss_cold_caplow
     - extracted
     - boost_alone, f215038
   * - Output common-mode error 40 clocks after a start with the outputs at either rail at a supply step
     - at most 30 mV
     - 5.8292 mV
     - ff_hot, from vdd
     - schematic, drawn blocks extracted
     - cmfb_start, cd237a1
   * - Output common-mode error 40 clocks after a start with the outputs at either rail, the supply up and the
       reset ended
     - at most 30 mV
     - 8.4974 mV
     - ss_cold, from vdd
     - schematic, drawn blocks extracted
     - cmfb_start, cd237a1
   * - Input common-mode error 40 clocks after a start with the outputs at either rail at a supply step
     - at most 30 mV
     - 4.0670 mV
     - ff_hot, from 0 V
     - schematic, drawn blocks extracted
     - cmfb_start, cd237a1
   * - Input common-mode error 40 clocks after a start with the outputs at either rail, the supply up and the reset
       ended
     - at most 30 mV
     - 5.6486 mV
     - ss_cold, from vdd
     - schematic, drawn blocks extracted
     - cmfb_start, cd237a1
   * - SNDR, 1 kHz at -6 dBFS
     - at least 80 dB
     - 82.11 dB
     - ff_hot
     - model, parameters from the macro with drawn blocks extracted
     - model_sndr, f215038
   * - SNDR, stretch figure
     - at least 84 dB
     - 82.11 dB, missed (83.55 dB at ss_cold)
     - ff_hot
     - model
     - model_sndr, f215038
   * - Model against transistors, weighted DC density
     - at most 0.5 % FS
     - 0.1923 % FS
     - tt, +0.5 FS
     - model against the macro with drawn blocks extracted
     - modulator_dc, f215038
   * - Trim engine bench, 18 offsets from -12 to +12 mV
     - no failing case
     - 0 failing
     - tt
     - RTL and model
     - trim_logic, f215038
   * - Trim engine outputs unknown after reset
     - none
     - 0
     - tt
     - RTL in Icarus
     - trim_logic, f215038
   * - Trim engine routing violations, setup and hold slack (5 % derate)
     - 0, at least 0 ns, at least 0 ns
     - 0, 212.63 ns, 0.25 ns
     - slow and fast Liberty
     - OpenROAD flow, sky130hd
     - trim_flow, f215038
   * - SNDR of the decimated words, R = 128, 1 kHz at -6 dBFS
     - at least 80 dB
     - 84.89 dB
     - ff_hot
     - model's bitstream through the RTL decimator
     - model_sndr, f215038
   * - Decimator bench, every word against the direct convolution, 12 cases
     - no failing check
     - 0 failing
     - tt
     - RTL and model
     - sinc3_logic, f215038
   * - Decimator outputs unknown after reset
     - none
     - 0
     - tt
     - RTL in Icarus
     - sinc3_logic, f215038
   * - Decimator routing violations, setup and hold slack (5 % derate)
     - 0, at least 0 ns, at least 0 ns
     - 0, 187.04 ns, 0.24 ns
     - slow and fast Liberty
     - OpenROAD flow, sky130hd
     - sinc3_flow, f215038

The SNDR figures come from model_sndr in the sign-off run, with the parameters that each run measured in its own
block runs at the corner (``make model-sweep`` repeats them outside CI and gives the same figures). The noise of the clocked circuit in those block runs is an
estimate from .noise. The model's SNDR is 82.36 dB at tt, 83.55 dB at ss_cold and 82.11 dB at ff_hot, which meets
the 80 dB row at every corner and misses the 84 dB stretch figure. Through the decimator at R = 128 the words read
85.91, 86.07 and 84.89 dB.

The density is the triangular-weighted count over 128 clocks after 32 clocks of settling. The +/-0.9 FS points
come from ``make swing`` on the present circuit, where the model, run at the same inputs with the tt block
parameters, differs from the transistors by 0.385 and 0.048 % FS.

``make crossings`` ran boost, cmfb_start, both loop benches and the whole macro at +0.5 FS at ss_cold, at the two
passive crossings and at ff_hot with vdd = 1.14 V on the present circuit, and every row that they print was met
there. The whole macro's density error at +0.5 FS was 0.24 % FS at worst (ss_cold_caplow).

The plots below name their runs. The boosted gate is shown at ss_cold and ff_hot, with the two boost limits dashed.

.. image:: density_tt.png
   :width: 60 %

.. image:: boost_corners.png
   :width: 75 %

SNDR against level
------------------

The model was run for a tone near 1 kHz at each level, with the parameters of the model_sndr run at each corner
(``make model-sweep`` on 9ac3c23, model with its gain curve and output limits, parameters from the drawn blocks
extracted). "Bits" is the SNDR of the bitstream from 30.5 Hz to 7.8 kHz, and "words" that of the last 512 words
of rtl/sinc3.sv at R = 128 over the same band. The decimator's droop takes more of the shaped noise near the band
edge than of the tone, so the words read 2 to 4 dB above the bits. The peak is at -3 dBFS. At 0 dBFS the input
is beyond the stable range of +/-0.9 FS. The spectrum below is of the bitstream at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Level (dBFS)
     - tt, bits (dB)
     - tt, words (dB)
     - ss_cold, bits (dB)
     - ss_cold, words (dB)
     - ff_hot, bits (dB)
     - ff_hot, words (dB)
   * - -80
     - 10.71
     - 13.11
     - 11.51
     - 13.83
     - 9.98
     - 12.33
   * - -70
     - 20.09
     - 22.09
     - 20.09
     - 22.44
     - 19.65
     - 21.73
   * - -60
     - 27.56
     - 32.07
     - 30.71
     - 33.08
     - 27.51
     - 31.67
   * - -50
     - 39.64
     - 42.55
     - 40.10
     - 42.62
     - 38.61
     - 41.74
   * - -40
     - 49.24
     - 52.03
     - 48.25
     - 53.18
     - 49.14
     - 51.73
   * - -30
     - 59.57
     - 62.04
     - 60.88
     - 63.31
     - 59.04
     - 61.91
   * - -20
     - 69.76
     - 72.47
     - 70.56
     - 73.42
     - 69.26
     - 71.92
   * - -10
     - 79.75
     - 82.78
     - 80.60
     - 82.85
     - 79.03
     - 81.42
   * - -6
     - 82.36
     - 85.91
     - 83.55
     - 86.07
     - 82.11
     - 84.89
   * - -3
     - 85.08
     - 87.92
     - 85.60
     - 88.38
     - 84.48
     - 87.60
   * - -1
     - 81.32
     - 84.46
     - 81.27
     - 83.76
     - 80.53
     - 83.63
   * - 0
     - 48.51
     - 54.49
     - 48.91
     - 54.58
     - 48.32
     - 54.27

.. image:: model_spectrum.png
   :width: 75 %

Model terms and noise budget
----------------------------

The model's OTAs follow a large-signal gain A(y) = a0 (1 - k2 y - k3 y^2) in their differential output y, and
each output stops at the level where the incremental gain falls under a0/10. block_params fits k2 and k3 over
outputs of 0.02 to 0.4 V either way, from a .dc sweep of each OTA in its phase-2 network. The figures below come
from model_sndr at 9ac3c23 (model, parameters from the drawn blocks extracted):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - a0_1, k2_1, k3_1
     - 679.7, -5.2e-4 /V, 0.186 /V^2
     - 917.4, -6.4e-7 /V, 0.249 /V^2
     - 462.1, -2.95e-3 /V, 0.157 /V^2
   * - ota1 output limits
     - +/-0.938 V
     - +/-0.863 V
     - +0.950, -0.948 V
   * - a0_2, k2_2, k3_2
     - 1283.0, -2.6e-4 /V, 0.218 /V^2
     - 1434.8, +6.8e-5 /V, 0.309 /V^2
     - 969.0, -1.03e-3 /V, 0.177 /V^2
   * - ota2 output limits
     - +/-0.966 V
     - +/-0.867 V
     - +/-0.999 V
   * - HD2, HD3 at -6 dBFS
     - -100.5, -97.8 dBc
     - -99.6, -99.5 dBc
     - -98.5, -98.5 dBc

At -6 dBFS the first integrator peaks at 0.17 V differential, where ota1's gain is 0.5 % below a0 at tt. HD2 and
HD3 sit within 2 dB of the band's average noise in the same seven bins, so they are upper bounds. The new terms
moved the mean SNDR over eight seeds by at most 0.2 dB at every corner.

The noise budget is the in-band power of each term at the differential input, with the signal at 0.0314 V^2. The
run with every noise term off gives quantization, and each other term runs alone at ten times its amplitude and
is scaled back by 100 after the quantization run is taken off:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Term (V^2 in band)
     - tt
     - ss_cold
     - ff_hot
   * - quantization
     - 5.44e-11
     - 4.58e-11
     - 5.46e-11
   * - kT/C
     - 5.89e-11
     - 4.67e-11
     - 7.86e-11
   * - OTA1 white
     - 2.67e-11
     - 2.42e-11
     - 3.08e-11
   * - OTA1 flicker
     - 3.8e-12
     - 4.6e-12
     - 4.6e-12
   * - OTA2 white
     - 1.9e-12
     - 1.7e-12
     - 2.1e-12
   * - every term on, one record
     - 1.82e-10
     - 1.39e-10
     - 1.93e-10

The 84 dB stretch allows 1.25e-10 V^2. Quantization and kT/C alone take 1.13e-10 V^2 at tt and 1.33e-10 V^2 at
ff_hot, so the stretch needs a larger Cs1 and is not reached through ota1 alone (README).

Start-up and overload
---------------------

cmfb_start starts the macro with the outputs of both OTAs at a rail in two ways. At a supply step, every other
node starts discharged and the power-on reset holds both integrators from the start. With the supply up, the
operating point is solved with the outputs at the rail and the reset ended, and the reset's common-mode trip has
to act. Both starts are judged by the start-up rows above.

``make start-states`` (doc/records/start_states.txt, at 0dc0ad5, ota1, ota2 and the boost drivers extracted,
other blocks schematic) ramps the supply from 0 V over 10 us with the references, bias and clock present, drives
the input to 1.5 FS for 20 us before releasing it, and clocks the macro again from the DC operating point with
clk low, as after a long stop. The ramp ends in the same state as the start from a rail at a supply step. The
overload drives the integrators apart, not to a common-mode rail, and the output common modes stay within 0.44 to
0.71 V throughout, under the reset's trip.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Figure
     - Corner
     - Supply ramp, 10 us
     - Overload, 1.5 FS for 20 us
     - Clock restart, 16 clocks
   * - End of reset after the ramp starts
     - tt / ff_hot_caphigh
     - 10.18 / 8.95 us
     -
     -
   * - Largest integrator difference
     - tt / ff_hot_caphigh
     -
     - y1 1.06 / 1.07 V, y2 1.19 / 1.27 V
     -
   * - y2 back inside the switch window for good, after release
     - tt / ff_hot_caphigh
     -
     - 49.8 / 52.3 us (100 / 105 clocks)
     -
   * - Output common-mode error at the end
     - tt / ff_hot_caphigh
     - 2.43 / 4.86 mV (30 us)
     - 2.97 / 3.80 mV (100 us)
     - 3.5 / 3.2 mV (8.1 us)
   * - Largest voltage on a 1.8 V device
     - tt / ff_hot_caphigh
     - 1.773 / 1.872 V
     - 1.801 / 1.930 V
     - 1.773 / 1.872 V

The largest voltage is across the drain and gate of a tip switch of sc2 during the overload at ff_hot_caphigh,
20 mV under the 1.95 V bound. After an overload the loop swings at a low frequency and the swing dies out over
about 100 clocks. Output from the first 130 clocks after an overload should be discarded by the user's filter.
After a clock stop the outputs rest wherever the leakage and the reset's trip leave them (0.52 to 0.84 V in the
runs), and dout should be discarded as after power-up.

Trim procedure
--------------

The offset trim is set in production at 27 C by the trim engine, with the macro running from its normal clock and
references:

- The engine asserts test, which opens the input switches and ties both sampling capacitors' bottom plates to
  0.50 V, so the modulator converts its own input offset.
- For every step it counts the ones in dout over 32768 clocks. One trim step (0.63 mV at tt) moves the count by
  about 21.
- At code 0 the sign of the offset is taken. More ones than half the clocks means a positive offset, which
  trim[4] = 1 corrects.
- trim[3:0] is searched from the MSB. A bit is kept when the offset still has the sign found at code 0.
- One last count at the next code up rounds the result to the nearer code.
- The code is fused. An unblown fuse reads code 0, which is untrimmed.

This is seven counts, about 115 ms at 2 MHz. trim[4] = 1 lowers the count of ones and acts as if the magnitude times
the step were subtracted from (inp - inn). In test mode at tt, code +15 with trim[4] = 0 gave a weighted density of
+0.0197 against +0.0190 from the 9.51 mV range that ota1_offset measures at tt (``make trim-direction`` on
c72df3c).
ota1_offset runs the same search at the operating point, and it makes every trim figure in this datasheet. The
engine's own bench, reset test and flow are in the performance table above.

Offset before and after trim
----------------------------

The step is set by constant-current half units in the first-stage loads. Each load carries 7.5 units at every code,
so the output common mode does not move with the code. Because the input pair is in weak inversion, the step grows
with absolute temperature, while a threshold-mismatch offset does not. A code fused at 27 C therefore leaves more
residual at 0 C and 70 C than the code that the search would choose there.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Offset before trim, worst of 20
     - Residual, code chosen there
     - Step
     - Run
   * - ss_cold
     - 1.868 mV
     - 0.297 mV
     - 0.536 to 0.568 mV
     - ota1_offset, 3123d1c
   * - tt
     - 1.867 mV
     - 0.342 mV
     - 0.685 to 0.718 mV
     - ``make trim-drift``
   * - ff_hot
     - 1.873 mV
     - 0.442 mV
     - 0.852 to 0.887 mV
     - ota1_offset, 3123d1c

The step is the offset change from code -15 to +15, divided by 30. At each of the three corners the 20 samples have
a standard deviation of 0.77 mV before trim, against the 1.2 mV that the design allows. The samples use the same
seeds at every corner, and sample 9 is the worst before trim at all three.

Production trims at 27 C only, so we held the code fused at 27 C across the temperature range on the worst sample
at tt (``make trim-drift`` on c72df3c, recorded in doc/records). Sample 6 has the largest untrimmed offset of the
20, and the search fuses code +2 (trim[4] = 0, magnitude 2):

.. list-table::
   :header-rows: 1
   :widths: 16 21 16 25 22

   * - Temperature
     - Offset before trim
     - Step
     - Residual with code +2 held
     - Residual, code chosen there
   * - 0 C
     - -1.231 mV
     - 0.583 mV
     - -0.014 mV
     - -0.014 mV (code +2)
   * - 27 C
     - -1.229 mV
     - 0.616 mV
     - +0.053 mV
     - +0.053 mV (code +2)
   * - 70 C
     - -1.231 mV
     - 0.661 mV
     - +0.139 mV
     - +0.139 mV (code +2)

The step grows by 13 % from 0 C to 70 C, and the residual with the fused code stays within 0.5 mV at both ends on
this sample. Only one sample was run at the ends, so this is not a statistical bound. Note that the specification's
0.5 mV row holds the code chosen at each corner, which the mismatch rows above judge.

sinc3 decimator
---------------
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
~~~~~~~~~~~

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
~~~~~~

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
~~~~~~~~~~~~~~~~~~

The figures below come from tools/sinc3_response.py, which evaluates ``|sin(pi f R / fs) / (R sin(pi f / fs))|^3``
at fs = 2 MHz. The droop is given at 1 kHz, at the modulator's band edge of 7.8125 kHz and at each mode's own band
edge fs/(2R). The alias attenuation is the smallest attenuation over the bands k fs/R +/- 7.8125 kHz (k >= 1)
that fold into the modulator's signal band of fs/(2 OSR) with OSR 128.

.. list-table::
   :header-rows: 1

   * - R
     - Droop at 1 kHz
     - Droop at 7.8125 kHz
     - Band edge fs/(2R)
     - Droop at the band edge
     - Alias attenuation, 7.8125 kHz band
     - Group delay
   * - 64
     - -0.044 dB
     - -2.736 dB
     - 15.625 kHz
     - -11.76 dB
     - 31.4 dB
     - 97.5 clocks (48.75 us)
   * - 128
     - -0.176 dB
     - -11.77 dB
     - 7.8125 kHz
     - -11.77 dB
     - 11.8 dB
     - 193.5 clocks (96.75 us)
   * - 256
     - -0.706 dB
     - null of the response
     - 3.90625 kHz
     - -11.77 dB
     - 0 dB
     - 385.5 clocks (192.75 us)
   * - 512
     - -2.872 dB
     - null of the response
     - 1.953125 kHz
     - -11.77 dB
     - 0 dB
     - 769.5 clocks (384.75 us)

At R = 128 the band just above 7.8 kHz folds onto the top of the signal band with only 11.8 dB of attenuation,
so the user's logic should filter the words again if the top of the band is used. At R = 256 and 512 the word
rate is below twice the 7.8 kHz band, and the band folds onto itself. These modes are meant for signals within
their own band edge.

Verification
~~~~~~~~~~~~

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
~~~~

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
