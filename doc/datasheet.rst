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
bootstrap capacitor. The switches therefore stay fast at 1.14 V, while no 1.8 V device sees more than 1.95 V.

The first integrator's OTA (ota1) is a two-stage Miller-compensated amplifier with a common-centroid pfet_01v8_lvt
input pair at 0.3 V common mode, a 0.6 V output common mode and an SC CMFB. Its first-stage loads carry a 5-bit
sign-magnitude current trim, whose bits are pins. ota2 has the same two-stage structure and SC CMFB without the
trim, with 3.75 uA a side in its pair against 12.5 uA in ota1.

ota1, ota2 and the clock-boost driver are drawn in Magic, and every figure below that involves them comes from
their extracted layouts (capacitance only). The clock generator, the SC networks, the comparator, the bias, the
references and the power-on reset are schematics with junction areas and estimated wire loads.

A power-on reset holds both integrators for 2 to 3 us after a supply step, and until shortly after the end of a
slower ramp. It shorts Ci1 and Ci2 and ties each OTA's CMFB node to its outputs, so no node is dragged below
ground while the bias and the common-mode loops come up. dout is not valid until the reset has ended and the loop
has settled.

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
     - sampling clock, phase 1 while high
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

Unless a row says otherwise, the figures come from ``.ci/run`` on a clean clone of commit 1095865, in which every
row of boostmod, ota1, ota2 and boost was met. boostmod's planted thin-oxide fault was not caught in that run,
because it patched only the driver's schematic, and it is caught with the patch that also redraws the driver (see
the README). The source column says whether a figure comes from the model, the schematic or the extracted layout.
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
     - modulator_dc, 1095865
   * - Density error at -0.5, 0 and +0.5 FS, three corners
     - at most 2 % FS
     - 0.1442 % FS
     - tt, +0.5 FS
     - schematic, drawn blocks extracted
     - modulator_dc, 1095865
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
     - modulator_dc, 1095865
   * - Lowest boosted gate high
     - at least 1.60 V
     - 1.6252 V
     - ss_cold_caplow
     - schematic, drawn blocks extracted
     - boost, 1095865
   * - Highest boosted gate level
     - at most 1.90 V
     - 1.8716 V
     - ff_hot_caphigh
     - schematic, drawn blocks extracted
     - boost, 1095865
   * - Largest voltage on a 1.8 V device
     - at most 1.95 V
     - 1.8716 V
     - ff_hot_caphigh
     - schematic, drawn blocks extracted
     - boost, 1095865
   * - Largest voltage on a 1.8 V device, start from either rail
     - at most 1.95 V
     - 1.8745 V
     - ff_hot_caphigh, from 0 V
     - schematic, drawn blocks extracted
     - cmfb_start, 1095865
   * - Input offset before trim
     - at most 7.5 mV
     - 2.7454 mV
     - ff_hot, sample 8 of 20
     - schematic, drawn blocks extracted
     - ota1_offset, 1095865
   * - Residual offset, code chosen at the corner
     - at most 0.5 mV
     - 0.325 mV
     - ff_hot, sample 2 of 20
     - schematic, drawn blocks extracted
     - ota1_offset, 1095865
   * - Trim range, smaller side
     - at least 7.5 mV
     - 8.1544 mV
     - ss_cold, sample 10 of 20
     - schematic, drawn blocks extracted
     - ota1_offset, 1095865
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
     - ota1_noise, 1095865
   * - ota1 input noise, 10 Hz to 7.8 kHz, alone
     - at most 10 uV rms
     - 3.400388 uV rms
     - ff_hot
     - extracted
     - ota1_alone, 1095865
   * - Integrator 1 phase margin
     - at least 55 deg
     - 68.99 deg
     - ss_cold
     - schematic, drawn blocks extracted
     - int1_loop, 1095865
   * - Integrator 1 common-mode phase margin
     - at least 55 deg
     - 78.57 deg
     - ff_hot
     - schematic, drawn blocks extracted
     - int1_loop, 1095865
   * - Integrator 2 phase margin
     - at least 55 deg
     - 74.45 deg
     - ff_hot
     - schematic, drawn blocks extracted
     - int2_loop, 1095865
   * - Integrator 2 common-mode phase margin
     - at least 55 deg
     - 99.22 deg
     - ff_hot
     - schematic, drawn blocks extracted
     - int2_loop, 1095865
   * - ota2 phase margin alone
     - at least 55 deg
     - 74.41 deg
     - ff_hot
     - extracted
     - ota2_alone, 1095865
   * - Boosted gate high of the drawn driver alone
     - at least 1.60 V
     - 1.6422 V
     - ss_cold_caplow
     - extracted
     - boost_alone, 1095865
   * - Output common-mode error 40 clocks after a start from either rail
     - at most 30 mV
     - 4.3528 mV
     - ff_hot, from vdd
     - schematic, drawn blocks extracted
     - cmfb_start, 1095865
   * - Input common-mode error 40 clocks after a start from either rail
     - at most 30 mV
     - 4.18166 mV
     - ff_hot, from 0 V
     - schematic, drawn blocks extracted
     - cmfb_start, 1095865
   * - SNDR, 1 kHz at -6 dBFS
     - at least 80 dB
     - 82.26 dB
     - ff_hot
     - model, parameters from the macro with drawn blocks extracted
     - model_sndr, 1095865
   * - SNDR, stretch figure
     - at least 84 dB
     - 82.26 dB, missed
     - ff_hot
     - model
     - model_sndr, 1095865
   * - Model against transistors, weighted DC density
     - at most 0.5 % FS
     - 0.1923 % FS
     - tt, +0.5 FS
     - model against the macro with drawn blocks extracted
     - modulator_dc, 1095865
   * - Trim engine bench, 16 offsets from -12 to +12 mV
     - no failing case
     - 0 failing
     - tt
     - RTL and model
     - trim_logic, 1095865
   * - Trim engine outputs unknown after reset
     - none
     - 0
     - tt
     - RTL in Icarus
     - trim_logic, 1095865
   * - Trim engine routing violations, setup and hold slack (5 % derate)
     - 0, at least 0 ns, at least 0 ns
     - 0, 212.63 ns, 0.25 ns
     - slow and fast Liberty
     - OpenROAD flow, sky130hd
     - trim_flow, 1095865

The SNDR figures come from model_sndr in the sign-off run, with the parameters that each run measured in its own
block runs at the corner (``make model-sweep`` repeats them outside CI and gives the same figures). The noise of the clocked circuit in those block runs is an
estimate from .noise. The model's SNDR is 83.47 dB at tt, 83.21 dB at ss_cold and 82.26 dB at ff_hot, which meets
the 80 dB row at every corner and misses the 84 dB stretch figure.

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
(``make model-sweep`` on c72df3c, noise counted from 30.5 Hz). The peak is at -3 dBFS. At 0 dBFS the input is beyond the stable range of +/-0.9 FS.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Level (dBFS)
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - -80
     - 10.93
     - 11.64
     - 10.36
   * - -70
     - 19.24
     - 20.44
     - 19.44
   * - -60
     - 29.63
     - 29.72
     - 28.32
   * - -50
     - 39.63
     - 40.12
     - 38.94
   * - -40
     - 47.40
     - 50.51
     - 48.90
   * - -30
     - 59.94
     - 60.43
     - 58.90
   * - -20
     - 69.74
     - 66.41
     - 69.04
   * - -10
     - 79.60
     - 80.04
     - 78.81
   * - -6
     - 83.07
     - 84.15
     - 82.02
   * - -3
     - 84.38
     - 84.60
     - 83.28
   * - -1
     - 81.20
     - 81.39
     - 81.58
   * - 0
     - 48.52
     - 48.48
     - 48.16

.. image:: model_spectrum.png
   :width: 75 %

Start-up and overload
---------------------

``make start-states`` (doc/records/start_states.txt, on c72df3c, ota1 extracted, other blocks schematic) ramps the
supply from 0 V over 10 us with the references, bias and clock present, and drives the input to 1.5 FS for 20 us
before releasing it. The ramp ends in the same state as a start from either rail (cmfb_start). The overload drives
the integrators apart, not to a common-mode rail, and the common mode stays within 0.41 to 0.65 V throughout.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - Corner
     - Supply ramp, 10 us
     - Overload, 1.5 FS for 20 us
   * - End of reset after the ramp starts
     - tt / ff_hot_caphigh
     - 10.17 / 8.92 us
     -
   * - Largest integrator difference
     - tt / ff_hot_caphigh
     -
     - y1 1.04 / 1.05 V, y2 1.19 / 1.26 V
   * - y2 back inside the switch window for good, after release
     - tt / ff_hot_caphigh
     -
     - 47.8 / 63.3 us (96 / 127 clocks)
   * - Output common-mode error at the end
     - tt / ff_hot_caphigh
     - 3.23 / 6.17 mV (30 us)
     - 3.96 / 11.67 mV (100 us)
   * - Largest voltage on a 1.8 V device
     - tt / ff_hot_caphigh
     - 1.8716 V
     - ff_hot_caphigh

     - boost, 1095865
from the first 130 clocks after an overload should be discarded by the user's filter.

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
