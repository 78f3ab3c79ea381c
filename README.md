# boostmod

boostmod is a hard macro for a SKY130 power-management chip. It is a fully differential, second-order, 1-bit
switched-capacitor delta-sigma modulator that digitises the sensed voltage or current of a 1.2 V buck domain. It
samples at 2 MHz with an oversampling ratio of 128 (7.8 kHz band), and its full scale is +/-0.5 V differential
about a 0.5 V input common mode. Every sampling, DAC, resonator and SC CMFB switch is a single nfet_01v8_lvt whose
gate is lifted to VDD(1+k), k = 0.457, by a clock-boost charge pump, so the switches stay fast at 1.14 V while no
1.8 V device sees more than 1.95 V.

```
              clk  test  trim[4:0]
               |    |       |
           +---v----v--+    |
           |  clockgen |    |          refp refn
           +-----+-----+    |              |
                 | 8 phases |          +---v---+
           +-----v------+   |          | cmref | vcmi vcmo vmid
           | 8 x boost  |   |          +-------+
           +-----+------+   |
                 | boosted gates
  inp  +-----+   v  +------v-+  y1  +-----+    +------+  y2  +------------+
 ----->| sc1 |----->|  ota1  |----->| sc2 |--->| ota2 |----->| comparator |--> dout
  inn  +-----+<-----+--------+      +-----+<---+------+      +------------+
          ^   resonator (y2)   ^                 ^             d (DAC select)
          +--------------------|-----------------|-------------+
                         ibias -> bias (ib1, ib2)
                         por -> rst (holds both integrators at power-up and on a high output common mode)
```

## Results

ota1, ota2 and the clock-boost driver are drawn in Magic, and every macro bench simulates their extracted netlists
(capacitance only), the driver eight times. The clock generator, the SC networks, the comparator, the bias, the
references and the power-on reset are schematics with junction areas and estimated wire loads. The figures come
from `.ci/run` on a clean clone of commit f215038 (2026-12-25, 8 cores, 32 min). All four configurations ended
SIGNOFF PASS. Every row is met except the stretch SNDR figure, which gates nothing. The transistor figures are
exactly those of the clean-clone CI of 1095865, as no circuit and no transistor bench changed since. The model rows moved
with the model's gain curve, and the decimator's rows are new.

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| density_error_tt | at most 1 % FS | 0.1442 % FS (3 values from 0 to 0.1442) | tt vin_fs=0.5 | drawn blocks extracted | modulator_dc |
| density_error | at most 2 % FS | 0.1442 % FS (9 values from 0 to 0.1442) | tt vin_fs=0.5 | drawn blocks extracted | modulator_dc |
| power | at most 380 uW | 184.25 uW (3 values from 184.11 to 184.25) | tt vin_fs=0.0 | drawn blocks extracted | modulator_dc |
| model_agreement | at most 0.5 % FS | 0.1923 % FS (9 values from 0 to 0.1923) | tt vin_fs=0.5 | model against drawn blocks extracted | modulator_dc |
| vboost_min | at least 1.6 V | 1.6252 V (5 values from 1.6252 to 1.8151) | ss_cold_caplow | drawn blocks extracted | boost |
| vboost_max | at most 1.9 V | 1.8716 V (5 values from 1.6692 to 1.8716) | ff_hot_caphigh | drawn blocks extracted | boost |
| device_stress | at most 1.95 V | 1.8716 V (5 values from 1.6753 to 1.8716) | ff_hot_caphigh | drawn blocks extracted | boost |
| trim_residual | at most 0.5 mV | 0.325 mV (40 values from 0.0012 to 0.325) | ff_hot sample 2 | drawn blocks extracted | ota1_offset |
| offset_untrimmed | at most 7.5 mV | 2.7454 mV (40 values from 0.0049 to 2.7454) | ff_hot sample 8 | drawn blocks extracted | ota1_offset |
| trim_range | at least 7.5 mV | 8.1544 mV (40 values from 8.1544 to 11.22) | ss_cold sample 10 | drawn blocks extracted | ota1_offset |
| ota1_noise | at most 10 uV rms | 3.454 uV rms (3 values from 3.039 to 3.454) | ff_hot | drawn blocks extracted | ota1_noise |
| int1_phase_margin | at least 55 deg | 68.99 deg (3 values from 68.99 to 70.83) | ss_cold | drawn blocks extracted | int1_loop |
| int2_phase_margin | at least 55 deg | 74.45 deg (3 values from 74.45 to 80.1) | ff_hot | drawn blocks extracted | int2_loop |
| int1_cm_phase_margin | at least 55 deg | 78.57 deg (3 values from 78.57 to 87.48) | ff_hot | drawn blocks extracted | int1_loop |
| int2_cm_phase_margin | at least 55 deg | 99.22 deg (3 values from 99.22 to 103.02) | ff_hot | drawn blocks extracted | int2_loop |
| cmfb_startup | at most 30 mV | 4.3528 mV (6 values from 2.3174 to 4.3528) | ff_hot rail=1 | drawn blocks extracted | cmfb_start |
| device_stress_startup | at most 1.95 V | 1.8745 V (8 values from 1.7237 to 1.8745) | ff_hot_caphigh rail=0 | drawn blocks extracted | cmfb_start |
| sndr | at least 80 dB | 82.11 dB (3 values from 82.11 to 83.55) | ff_hot | model, parameters from drawn blocks extracted | model_sndr |
| sndr_stretch (stretch) | at least 84 dB | 82.11 dB at ff_hot, missed (83.55 at best, ss_cold) | ff_hot | model | model_sndr |
| sndr_decimated | at least 80 dB | 84.89 dB (3 values from 84.89 to 86.07) | ff_hot | model's bitstream through the RTL decimator at R = 128 | model_sndr |
| trim_bench | at most 0 checks | 0 checks | tt | RTL and model | trim_logic |
| trim_reset | at most 0 outputs | 0 outputs | tt | RTL in Icarus | trim_logic |
| trim_route | 0 violations | 0 | | OpenROAD flow, sky130hd | trim_flow |
| trim_setup | at least 0 ns | 212.63 ns | tt | OpenROAD flow, sky130hd | trim_flow |
| trim_hold | at least 0 ns | 0.25 ns | tt | OpenROAD flow, sky130hd | trim_flow |
| input_cm_startup | at most 30 mV | 4.18166 mV (6 values from 1.5802 to 4.1817) | ff_hot rail=0 | drawn blocks extracted | cmfb_start |
| sinc3_bench | at most 0 checks | 0 checks | tt | RTL and model | sinc3_logic |
| sinc3_reset | at most 0 outputs | 0 outputs | tt | RTL in Icarus | sinc3_logic |
| sinc3_route | 0 violations | 0 | | OpenROAD flow, sky130hd | sinc3_flow |
| sinc3_setup | at least 0 ns | 187.04 ns | tt | OpenROAD flow, sky130hd | sinc3_flow |
| sinc3_hold | at least 0 ns | 0.24 ns | tt | OpenROAD flow, sky130hd | sinc3_flow |

In the same run every planted fault was caught: the thin-oxide doubler by device_stress (2.3675 V at ff_hot), the
Cs1 unit-width typo by sndr (67.42 dB at tt), the trim engine's swapped keep decision by trim_bench (18 checks),
the decimator's third integrator one bit short by sinc3_bench (22 checks, all at R = 512), and ota1's layout
fault by its LVS. The 84 dB stretch figure is missed at every corner, and the Model section gives its budget.
The decimator's flow places 15,992 um2 of cells against 4,716 um2 for the trim
engine.

The operating-point benches (both loop benches, ota1_noise and ota1_offset) settle the clocked macro in a
transient of their own and then solve a second deck without the eight boost drivers. There each boosted net is
driven at its settled level, the CMFB nodes and one input of each OTA are servoed to the settled output common
mode and difference, and the solution starts from every node's settled state. Each bench prints its held nodes and
refuses an operating point more than 10 mV from the settled output common mode or difference.

Each drawn block also passes its own configuration in the same CI run, with zero DRC errors in the kit's KLayout
deck and in Magic's full rules and an LVS match:

| Configuration | Bench | Row | Figure | Area |
|---|---|---|---|---|
| signoff/ota1.toml | ota1_alone | ota1_noise_extracted, at most 10 uV rms | 3.4004 uV rms at ff_hot (3.0739 to 3.4004) | 58,134 um2 |
| signoff/ota2.toml | ota2_alone | int2_phase_margin_extracted, at least 55 deg | 74.41 deg at ff_hot (74.41 to 80.42) | 26,946 um2 |
| signoff/boost.toml | boost_alone | vboost_min_extracted, at least 1.60 V | 1.6422 V at ss_cold_caplow, 1.7013 at ss_cold | 11,199 um2 |

ota1's planted layout fault (the pair's n-well on the tail) is caught by its LVS. ota2_alone holds ota2 in the
phase-2 network of integrator 2, with its MIM capacitors, the closed switches at their boosted gate level and the
comparator's input devices as load. boost_alone drives one driver through a copy of the clock generator's phase-1
output stage into the load of g1 (the g1 switch gates of sc1, sc2, ota1 and ota2, 14.84 um, g1's ballast and
38.7 fF of wire), because g1 has the lowest boosted high in the macro at ss_cold_caplow. The estimated wire loads
of the drawn blocks left their schematics, because LVS refuses ideal capacitors. Each boosted net's MIM ballast
gives up the drawn wiring on that net, so the boost rows keep their margins (design notes). The drawn driver's
wiring raises the power by about 18 uW at tt.

## CPU of make test

Each figure was measured on this machine with `/usr/bin/time -v`. The two-core runs were made in one session, each
pinned with taskset to two of the eight cores while the other ran on two others. The eight-core runs had the whole
machine, in later sessions:

| Run | Commit | CPU (user + sys) | Wall time | Cores |
|---|---|---|---|---|
| `make test` before the repairs (exit status 2, because its copy of the lock lacks the newer rows, but every bench ran) | f51aa3c | 11,704 s | 1 h 41 min | 2 |
| `.ci/run` on a clean clone with an empty HOME, the repairs in, ota1 drawn | fd55efc | 10,478 s | 1 h 32 min | 2 |
| `.ci/run` on a clean clone with an empty HOME, ota1, ota2 and the driver drawn (boostmod's fault check failed) | 1095865 | 15,109 s | 39 min | 8 |
| `.ci/run` on a clean clone with an empty HOME, with the decimator and the model's new terms | f215038 | 12,233 s | 32 min | 8 |

The eight-core run of f215038 took 32 min 29 s, about two minutes over the 30-minute aim for eight cores. The
repairs took 10.5 % off, not half, so the item stays on the pending list. The same f51aa3c had taken 9,145
CPU-s on two cores in an earlier session, so figures of different sessions do not compare.
CPU seconds also grow with the number of parallel jobs on this machine (12,761 s for the clean-clone run of d2cef43 on
eight cores, against 10,247 s on two for c72df3c, which differs from it only in 8 more settling clocks of the loop
and noise benches), so the eight-core figure of the drawn blocks is not a like-for-like
measure either. Against d2cef43 on eight cores, the drawn blocks added 18 % in the run of 1095865. The run of
f215038 runs the same transistor benches and adds the decimator's bench and flow (about 300 CPU-s) and the
model's .dc sweeps and budget runs (about 25 CPU-s a corner), yet took 12,233 CPU-s, 19 % less than 1095865, so the
CPU of one eight-core run moves by a fifth between sessions. By the ratio of c72df3c to d2cef43, f215038 would
need about 9,800 CPU-s on two cores, about 1 h 25 min, and by the figure of 1095865 about 12,400 CPU-s and
1 h 50 min. Both are within CI's 120 minutes, the second with little to spare, and neither was measured on two
cores.

Half of the CPU is the nine modulator_dc runs. The whole macro has about 820 transistors, 520 of them in the eight
boost drivers, and each run takes about 190,000 Newton iterations over 34,500 time points. The cuts that were kept:

- Magic extracts every finger of ota1 as its own device (336 instances, 16 of them dummies with every terminal on
  vss). Benches without mismatch (modulator_dc with its block runs, ota1_noise and both loop benches) include a
  reduced copy of the netlist (tools/reduce_netlist.py), in which dummies are dropped and fingers with the same
  model, size and nets are merged into one device with m = mult = the finger count. This took about 26 % off
  modulator_dc and 20 % off the loop and noise benches, with every figure equal but the power, which moved by one
  count of its last digit.
- ota1_offset settles 20 clocks instead of 30. Samples 1 to 6 at ss_cold and ff_hot gave the same residual,
  untrimmed offset and range to the printed digit, for 29 % less CPU.

The cuts that were measured and dropped, each because it moved a printed figure (design notes):

- step control of modulator_dc: a 20 ns or 50 ns maximum step, trapezoidal integration, a shorter or narrower
  latch window, and no breakpoints with a tighter chgtol. The bitstream follows the numerical error of the
  transient at this level, so each of them moved a bit in the 128 counted clocks or the power, and the last one
  took more time points, not fewer;
- cmfb_start and the boost bench as command benches on the reduced netlist (26 to 40 % less on a branch at
  5a21eb4), which would replace their plain decks by decks written from Python; they were not merged.

The device count of the boost driver is the lever that is left.

modulator_dc also counts the comparator decisions that disagree with the sign of y2 by more than 0.1 mV. In the
earlier sign-off run of deefc28 there were 23 to 37 of 128 at ff_hot, with y2 up to 31.7 mV, because the
transient's time step was longer than the latch's regeneration there. A bench-only PWL source now puts breakpoints
every 0.2 ns across the rise of lclk, whose delay a short run of the clock generator measures at the same corner,
and the run of 3123d1c printed wrong_decisions = 0 at every corner and input. The density error at ff_hot fell from
0.3365 to 0.1923 % FS with it. With the drawn drivers, two runs at tt print one disagreement each (|y2| 0.427 mV at
-0.5 FS and 0.245 mV at 0 FS, in the CIs of 1095865 and f215038 alike), which is on the pending list.

`make crossings` (doc/records/crossings.txt) ran every block's short bench and the whole macro at +0.5 FS at
ss_cold, at the two passive crossings and at ff_hot with vdd = 1.14 V on the present circuit. Every row that those
benches print was met there, and the whole macro's density error at +0.5 FS was 0.2404 % FS at worst
(ss_cold_caplow), in runs made before the comparator's breakpoints were added. `make trim-direction` shows the trim following the pin definition on the transistors: in test
mode at tt, code 15 gives a weighted density of +0.02163 with trim[4] = 0 and -0.02163 with trim[4] = 1, against
+/-0.0212 from the 10.576 mV range that ota1_offset measures at tt. The datasheet (doc/datasheet.rst) gives the
trim procedure and the residual at 0 C and 70 C for a code fused at 27 C.

## Model

model/boostmod.sv (module boostmod_model) is a real-number model of the modulator for Icarus Verilog, one clock a
step. It holds both delaying integrators with the capacitor ratios of the netlist and the resonator, each OTA's
large-signal gain and output limits, linear and slewing settling in each phase, kT/C of every sampling capacitor
at the corner's temperature, OTA1's white noise folded through its closed loop and its 1/f noise, OTA2's white
noise, OTA1's offset with the trim, and the comparator's offset. All noise comes from one seeded generator written
out in the model. Every circuit parameter is a plusarg, and a missing one stops the run.

Each OTA holds its output y with an input error of -y/A(y), where A(y) = a0 (1 - k2 y - k3 y^2), so the charge
balance of integrator i in phase 2 is

    y(n) (1 + 1/(A(y(n)) beta)) = y(n-1) (1 + (Ci + Cp)/(A(y(n-1)) Ci)) + charge/Ci

with A(y(n)) taken at the level that A(y(n-1)) predicts. After settling, each output stops at its low and high
limit. With k2 = k3 = 0 and far limits the model gives exactly the bits of the model with one gain.

tools/block_params.py measures every parameter at the corner being judged, in three short ngspice runs through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST:

| Run | Parameters |
|---|---|
| ota1 alone in its phase-2 network, bench bias (.op, .ac, .noise, a 0.2 V step, an offset servo at codes 0 and +/-15, and a .dc sweep of the closed servo) | a0_1, tau1_s, slew1_vps, cp1_f, white and 1/f density, unity-gain frequency, offset, trim step, k2_1 and k3_1, the output limits |
| ota2 alone in its phase-2 network, with the same .dc sweep | a0_2, tau2_s, slew2_vps, cp2_f, white density, k2_2 and k3_2, the output limits |
| the MIM units of the netlist, the clock generator and the comparator | every capacitor from its unit count and the unit's capacitance at the corner, the phase-2 width, the comparator's offset by bisection from reset with 10 ps steps |

k2 and k3 are a least-squares fit of 1 - A/a0 over differential outputs of 0.02 to 0.4 V either way, twice the
first integrator's peak at -6 dBFS, and the worst fit error is printed with them. A limit is the output at which
the incremental gain falls under a0/10. At tt (model_sndr at 9ac3c23, drawn blocks extracted) k3 is 0.186 V^-2
for ota1 and 0.218 V^-2 for ota2, the even terms are under 3e-3 V^-1 at every corner, and the limits are +/-0.94
and +/-0.97 V, against peaks of 0.17 and 0.04 V at -6 dBFS.

model_sndr prints every parameter with its run, the SNDR of a 1 kHz tone at -6 dBFS over 65536 clocks
(tools/spectrum.py: 4-term Blackman-Harris window after the record's mean is taken off, coherent odd bin, noise
from bin 1 at 30.5 Hz to 7.8 kHz, so the band's 10 to 15 Hz is left out, about 1 % of the noise by estimate), HD2
and HD3 of that tone, the SNDR of the decimated words, and the in-band power of each noise term. modulator_dc runs
the model with the same kind of parameters at the transistors' input, mode and clocks, and prints
model_error_pct.

The gain curve and the limits moved the SNDR of seed 20261 from 83.47 to 82.36 dB at tt, from 83.21 to 83.55 dB at
ss_cold and from 82.26 to 82.11 dB at ff_hot (model_sndr at 64485b3 against 9ac3c23). That is within the seed
spread, and over seeds 1 to 8 (model runs outside signoff with the same parameters) the mean moved by at most 0.2 dB at every corner (83.42 to 83.32 dB at tt, 83.87
at ss_cold both times, 82.63 to 82.84 dB at ff_hot). HD2 and HD3 read -100.5 and -97.8 dBc at tt, -99.6 and
-99.5 dBc at ss_cold and -98.5 and -98.5 dBc at ff_hot. Each is within 2 dB of the band's average noise in as many
bins, so they are upper bounds, and the OTAs' curvature sets no distortion above the noise at -6 dBFS.
With the new terms, modulator_dc at tt and +0.5 FS (at af923e9) gave model_agreement 0.1923 % FS, as before.

### Noise budget

model_sndr runs the tone once with every noise term off (quantization) and once with each term alone at ten times
its amplitude. A term's power is that run less the quantization run, divided by 100. Ten times is still far below
the signal and adds linearly, while the term then stands well above the 20 % by which the quantization noise of one
record moves with any small change to the loop. The figures are the in-band power at the differential input, from
`signoff sim signoff/boostmod.toml model_sndr` at 9ac3c23 (model, parameters from the drawn blocks extracted):

| Term (V^2 in band) | tt | ss_cold | ff_hot |
|---|---|---|---|
| quantization, every term off | 5.44e-11 | 4.58e-11 | 5.46e-11 |
| kT/C | 5.89e-11 | 4.67e-11 | 7.86e-11 |
| OTA1 white | 2.67e-11 | 2.42e-11 | 3.08e-11 |
| OTA1 flicker | 3.8e-12 | 4.6e-12 | 4.6e-12 |
| OTA2 white | 1.9e-12 | 1.7e-12 | 2.1e-12 |
| sum | 1.46e-10 | 1.23e-10 | 1.71e-10 |
| every term on, this record | 1.82e-10 | 1.39e-10 | 1.93e-10 |

The sum is 80 to 89 % of the run with every term on. The rest is the record's own spread: the same tt parameters
over nine seeds gave 82.76 to 83.78 dB.

### The 84 dB stretch

At -6 dBFS the signal is 0.0314 V^2, so 84 dB allows 1.25e-10 V^2 in band. At tt quantization and kT/C take
1.13e-10 V^2 of it, and OTA1 adds 3.0e-11 V^2, so even a noiseless OTA1 would leave the stretch only just met at
tt. At ff_hot kT/C alone is 7.9e-11 V^2 (70 C, and Cs1 at the low end of the MIM corner), and with quantization
it is 1.33e-10 V^2, above what 84 dB allows. The stretch therefore needs a larger Cs1, with Ci1 and the switches
that follow it, and not only a quieter OTA1. Three changes of ota1 were drawn and extracted and moved the SNDR by
less than the seed spread (design notes): Cc doubled, which moved the unity-gain frequency by only 7 % because
the Miller capacitor returns to the load tap, a 40 % larger tail current, which lowered the white density by 27 %
but raised the unity-gain frequency by 37 %, and both together. The stretch stays a printed row that gates
nothing, and the pending list keeps it with its best figure.

## Trim engine

rtl/trim_engine.sv sets the offset trim of ota1 in production at 27 C. It asserts test, so the macro converts its
own offset, and counts the ones of dout over 32768 clocks for each code. The count at code 0 gives the sign
(trim[4] = 1 when ones are in the majority, because that side lowers the count). The magnitude bits are tried
from the MSB, and a bit is kept while the count stays on the same side of 16384. The kept code is counted again
and compared with the next code up, and the nearer one is kept. That is seven counts, 114.7 ms at 2 MHz.
tools/ota1_offset.py makes the same search on the transistors at the operating point.

| Port | Direction | Function |
|---|---|---|
| clk | input | the macro clock; every register runs on its falling edge, where dout is valid |
| rst_n | input | asynchronous reset, active low; test, trim and done go to 0 |
| start | input | starts a search when sampled high while idle |
| dout | input | the macro's bitstream |
| test | output | the macro's test pin, high for the whole search |
| trim[4:0] | output | the code under test, then the code to be fused |
| done | output | high from the end of the search until the next reset |

trim_logic (tools/trim_logic.py) runs the self-checking testbench tb/trim_bench.sv around the engine and the model
for 18 named offsets from -12 to +12 mV (tests/cases/trim_logic.toml, with the model parameters of a tt block
run), and the Icarus reset test tb/trim_reset.sv. A case fails when its residual exceeds half a step plus the count
noise (113 uV of integrator 1 change over a count and four standard deviations of the averaged noise). trim_flow
(tools/logic_flow.py trim_engine) runs the kit's stock OpenROAD flow for sky130hd from flow/trim_engine/ with a 500 ns clock,
CORNERS = slow fast and a 5 % derate. No sky130_fd_sc_hd Liberty covers 1.14 V, so the slow corner is the kit's
lowest-voltage view (ss_n40C_1v28).

## Decimator

rtl/sinc3.sv (module sinc3) turns dout into words with a third-order CIC filter. Its three integrators run at the
2 MHz clock on dout taken as 0 or 1, and its three combs at the word rate. Every register runs on the falling edge
of clk, like the trim engine's. The integrators and combs are 28 bits wide, the growth 3 log2(512) + 1 of the
largest ratio, and wrap modulo 2^28, which the combs undo.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the macro clock |
| rst_n | input | 1 | asynchronous reset, active low; word and valid go to 0 |
| dout | input | 1 | the macro's bitstream, driven from the first falling edge after reset |
| ratio | input | 2 | decimation ratio R: 0 = 64, 1 = 128, 2 = 256, 3 = 512 |
| word | output | 24, signed | word / 2^23 is vin / vref in every mode, rounded down; +2^23 saturates to 2^23 - 1 |
| valid | output | 1 | high from one falling edge to the next for each settled word |

A word strobed at falling edge t holds the bits of the edges t - 3R to t - 3, so its latency is 3 clocks and its
group delay (3R + 3)/2 clocks. The first decimation is the first falling edge after reset, or any edge that sees a
new ratio, and words are strobed from the third decimation after it on, so no word is marked valid before its
whole impulse response of 3R - 2 bits was taken at the new ratio (the first comes 3R clocks after the restart).
The figures below come from the sinc3 response |sin(pi f R/fs) / (R sin(pi f/fs))|^3 (tools/sinc3_response.py),
and the alias attenuation is the smallest over the bands k fs/R +/- 7.8 kHz that fold into the 7.8 kHz band.

| R | Word rate | Droop at 1 kHz | Droop at 7.8 kHz | Droop at fs/(2R) | Alias attenuation | Group delay |
|---|---|---|---|---|---|---|
| 64 | 31.25 kHz | -0.044 dB | -2.74 dB | -11.76 dB | 31.4 dB | 48.75 us |
| 128 | 15.625 kHz | -0.176 dB | -11.77 dB | -11.77 dB | 11.8 dB | 96.75 us |
| 256 | 7.8125 kHz | -0.706 dB | null | -11.77 dB | 0 dB (the band folds onto itself) | 192.75 us |
| 512 | 3.90625 kHz | -2.872 dB | null | -11.77 dB | 0 dB (the band folds onto itself) | 384.75 us |

At R = 128 the band just above 7.8 kHz folds onto the top of the signal band with 11.8 dB of attenuation, so the
user's logic should filter the words again if the top of the band is used. R = 256 and 512 are for signals within
their own band edge.

sinc3_logic (tools/sinc3_logic.py) runs tb/sinc3_bench.sv, the decimator on the model's bitstream with the trim
bench's typical parameters, in 12 cases (tests/cases/sinc3_logic.toml): DC inputs from -0.9 to +0.9 FS at every
ratio, a 1 kHz tone at -6 dBFS and two changes of ratio in the middle of a run. Every strobed word must equal the
direct convolution of the bits with the sinc3 taps, which the bench computes itself, and a strobe too early, a
missed strobe or a word that changes between strobes is a failure. tb/sinc3_reset.sv counts unknown outputs after
reset. sinc3_flow runs the kit's stock OpenROAD flow from flow/sinc3/ with the trim engine's settings, through the
same script as trim_flow (tools/logic_flow.py). model_sndr passes the model's bitstream of the -6 dBFS tone through
rtl/sinc3.sv at R = 128 (tb/sinc3_stream.sv) and prints the SNDR of the last 512 words, 10 Hz to 7.8 kHz, as
sndr_decimated_db. The datasheet has the word format of each mode and the bench and flow figures.

## Use

On a fresh machine with the tools of this workplace (ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make sim` | the whole modulator on transistors at tt, DC inputs at -0.5, 0 and +0.5 of full scale |
| `make test` | unit tests of the measurement code, the layouts, then `signoff run` on signoff/boostmod.toml, signoff/ota1.toml, signoff/ota2.toml and signoff/boost.toml, whole, then the pending list |
| `make layout` | draws ota1, ota2 and the boost driver with Magic into build/layout/ |

`signoff` is the project's sign-off tool and is needed to run the benches and judge them. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
Python needs numpy, pytest and matplotlib (`pip install numpy pytest matplotlib`), and the model and trim benches
need Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`.

Recorded runs outside CI, whose outputs go to `doc/records/`:

| Target | Run |
|---|---|
| `make swing` | modulator_dc at +/-0.9 FS at tt, with the integrator peaks and phase-end levels per side |
| `make trim-start` | cmfb_start at trim code +15 |
| `make cm-kick` | cmfb_start from a 10 mV common-mode kick at tt |
| `make trim-direction` | the whole macro in test mode at codes 0, +15 and -15, and ota1_offset at tt |
| `make crossings` | boost, cmfb_start, both loop benches and modulator_dc at +0.5 FS at ss_cold, ff_hot at 1.14 V and the two passive crossings |
| `make trim-drift` | ota1_offset on 20 samples at tt, then the worst sample's code held at 0 C and 70 C |
| `make boost-corners` | the boost bench at ss_cold and ff_hot, for the datasheet plot |
| `make model-sweep` | model_sndr at tt, ss_cold and ff_hot, then the model from -80 to 0 dBFS with each run's parameters, with the SNDR of the bitstream and of the decimated words at R = 128, and the spectrum plot at ff_hot |
| `make cmfb-ref-step` | a 1 uA ibias step in the running macro at tt, ss_cold and ff_hot, for the stability of ota1's CMFB reference loop |
| `make start-states` | a 10 us supply ramp from 0 V, a 1.5 FS input overload for 20 us and a clock restart from the DC operating point with clk low, at tt and ff_hot_caphigh, with the settled common mode and the device stress of each |
| `make start-crossings` | cmfb_start from either rail at ss_cold_caplow and at ff_hot with vdd = 1.14 V |
| `make plots` | the PNG plots in `doc/` from the last sign-off run, the swing record and the boost-corners runs |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, 0 V | |
| inp, inn | input | 0.5 V common mode, within +/-0.9 FS | sensed signal |
| refp, refn | input | 0.75 V, 0.25 V | references, which also feed a 9.6 uA divider string |
| ibias | input | 5 uA into the pin, pin at about 0.56 V | bias current |
| clk | input | 2 MHz, 50 % duty | sampling clock, phase 1 while high |
| test | input | 1 shorts the input | trim test mode, changed only while clk is low |
| trim[4:0] | input | sign-magnitude | offset trim; trim[4] = 1 lowers the count of ones |
| dout | output | CMOS | bitstream, 1 for a positive input, valid at the falling edge of clk |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level boostmod.spice |
| layout/ | the Magic scripts that draw ota1, ota2 and the boost driver, the row and trunk procedures they share, the parts common to both OTAs, and the plot script |
| benches/ | plain ngspice decks and the bench harness (source impedances and loads of the plan) |
| model/ | the real-number model of the modulator and its stimulus testbench |
| rtl/, tb/, flow/ | the trim engine and the sinc3 decimator, their Icarus testbenches and their OpenROAD design files |
| tools/ | command benches and measurement code (density, device stress, boost levels, loop gain, trim search, block parameters, model runs, spectrum, trim and decimator benches, the logic flow and the decimator's response) |
| tests/ | pytest tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, recorded runs and plots |
