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
                         por -> rst (holds both integrators at power-up)
```

## Results

The first OTA (ota1 with its SC CMFB and trim DAC) is drawn in Magic and every macro bench simulates its extracted
netlist (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. Unless a
row says otherwise, the figures come from `.ci/run` on a clean clone of commit c72df3c (2026-12-24), which ended
SIGNOFF PASS for ota1 and SIGNOFF FAIL for boostmod. Three rows gave no value at ss_cold: int1_loop and
ota1_noise settled 16 clocks before their operating point, and the output common mode there was 0.5897 V, outside
their 10 mV check. The loop benches now settle 24 clocks, with which int1_loop, int2_loop and ota1_noise were run at
ss_cold alone (0.5946 V), but the whole CI has not been run again. Every other row is met in that run except the
stretch SNDR figure, which gates nothing.

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| density_error_tt | at most 1 % FS | 0.1923 % FS (3 values from 0 to 0.1923) | tt vin_fs=-0.5 | ota1 extracted | modulator_dc |
| density_error | at most 2 % FS | 0.2404 % FS (9 values from 0 to 0.2404) | ff_hot vin_fs=0.5 | ota1 extracted | modulator_dc |
| power | at most 380 uW | 166.58 uW (3 values from 166.44 to 166.58) | tt vin_fs=0.0 | ota1 extracted | modulator_dc |
| model_agreement | at most 0.5 % FS | 0.2404 % FS (9 values from 0 to 0.2404) | tt vin_fs=0.5 | model against ota1 extracted | modulator_dc |
| vboost_min | at least 1.6 V | 1.6341 V (5 values from 1.6341 to 1.844) | ss_cold_caplow | ota1 extracted | boost |
| vboost_max | at most 1.9 V | 1.8723 V (5 values from 1.693 to 1.8723) | ff_hot_caphigh | ota1 extracted | boost |
| device_stress | at most 1.95 V | 1.8727 V (5 values from 1.693 to 1.8727) | ff_hot_caphigh | ota1 extracted | boost |
| trim_residual | at most 0.5 mV | 0.372 mV (40 values from 0.0119 to 0.372) | ff_hot sample 11 | ota1 extracted | ota1_offset |
| offset_untrimmed | at most 7.5 mV | 1.2394 mV (40 values from 0.0463 to 1.2394) | ff_hot sample 6 | ota1 extracted | ota1_offset |
| trim_range | at least 7.5 mV | 8.3037 mV (40 values from 8.3037 to 10.857) | ss_cold sample 19 | ota1 extracted | ota1_offset |
| ota1_noise | at most 10 uV rms | 3.502 uV rms at ff_hot, 3.114 at tt; no value at ss_cold (operating point 0.5897 V, see above), 3.023 with 24 settling clocks | ff_hot | ota1 extracted | ota1_noise |
| int1_phase_margin | at least 55 deg | 68.36 deg at tt, 72.21 at ff_hot; no value at ss_cold, 67.82 with 24 settling clocks | tt | ota1 extracted | int1_loop |
| int2_phase_margin | at least 55 deg | 80.49 deg (3 values from 80.49 to 86.2) | ff_hot | ota1 extracted | int2_loop |
| int1_cm_phase_margin | at least 55 deg | 75.78 deg at ff_hot, 82.02 at tt; no value at ss_cold | ff_hot | ota1 extracted | int1_loop |
| int2_cm_phase_margin | at least 55 deg | 99.11 deg (3 values from 99.11 to 103.46) | ff_hot | ota1 extracted | int2_loop |
| cmfb_startup | at most 30 mV | 6.3171 mV (6 values from 2.5005 to 6.3171) | ff_hot rail=0 | ota1 extracted | cmfb_start |
| device_stress_startup | at most 1.95 V | 1.9044 V (8 values from 1.706 to 1.9044) | ff_hot_caphigh rail=0 | ota1 extracted | cmfb_start |
| sndr | at least 80 dB | 82.02 dB (3 values from 82.02 to 84.15) | ff_hot | model, parameters from ota1 extracted | model_sndr |
| sndr_stretch (stretch) | at least 84 dB | 82.02 dB at ff_hot, missed (84.15 at ss_cold) | ff_hot | model | model_sndr |
| trim_bench | at most 0 checks | 0 checks | tt | RTL and model | trim_logic |
| trim_reset | at most 0 outputs | 0 outputs | tt | RTL in Icarus | trim_logic |
| trim_route | 0 violations | 0 | | OpenROAD flow, sky130hd | trim_flow |
| trim_setup | at least 0 ns | 212.63 ns | tt | OpenROAD flow, sky130hd | trim_flow |
| trim_hold | at least 0 ns | 0.25 ns | tt | OpenROAD flow, sky130hd | trim_flow |
| input_cm_startup | at most 30 mV | 5.800386 mV (6 values from 1.4356 to 5.8004) | ff_hot rail=0 | ota1 extracted | cmfb_start |
| ota1_noise_extracted (ota1.toml) | at most 10 uV rms | 3.3532 uV rms (3.1595 tt, 3.064 ss_cold, 3.3532 ff_hot), from run noise, not the sign-off run | ff_hot | extracted | ota1_alone |

The three planted faults of boostmod were all caught in the same run (their figures were not read again), as in
the sign-off run of 3123d1c: the thin-oxide doubler by device_stress, the Cs1 unit-width
typo by sndr (67.41 to 68.16 dB), the trim engine's swapped keep decision by trim_bench, and the pair's n-well on
the tail by ota1's LVS. The 84 dB stretch figure is out of reach with 2 pF sampling capacitors, because kT/C and
quantization alone take 1.06e-10 V2 of the 1.24e-10 V2 that it allows at typical, by the noise budget of the plan.

The operating-point benches (both loop benches, ota1_noise and ota1_offset) settle the clocked macro in a
transient of their own and then solve a second deck without the eight boost drivers. There each boosted net is
driven at its settled level, the CMFB nodes and one input of each OTA are servoed to the settled output common
mode and difference, and the solution starts from every node's settled state. Each bench prints its held nodes and
refuses an operating point more than 10 mV from the settled output common mode or difference.

The drawn ota1 passes its own configuration (signoff/ota1.toml) in the same CI run: zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match, 58,031 um2 and the planted
layout fault caught by LVS.

The boost driver is drawn too (layout/boost.tcl, doc/boost_layout.png), with its thick-oxide devices in their own
guard rings and the wells on the boosted node kept tight around their diffusion. Its own configuration
(signoff/boost.toml) judges it alone on the load of g1 (benches/boost_alone.sp): the switch gates of g1 from sc1,
sc2, ota1 and ota2 (14.84 um), g1's ballast from boostmod.spice and 31.8 fF of wire, driven through a copy of the
clock generator's phase-1 output stage. g1 is the net whose high was lowest in the macro's boost bench at
ss_cold_caplow. A run of that configuration alone on the branch that drew the driver ended SIGNOFF PASS, with
zero DRC errors, an LVS match and 11,199 um2:

| Row | Limit | ss_cold | ss_cold_caplow | Source |
|---|---|---|---|---|
| vboost_min_extracted (boost.toml) | at least 1.60 V | 1.6840 V | 1.6341 V | extracted, boost_alone |

boostmod.toml does not give boost its layout key yet, so the macro benches still simulate the driver's schematic,
which no longer carries its estimated wire loads (they failed LVS as ideal elements).

## CPU of make test

`make test` at f51aa3c took 9,079 s user and 66 s sys (9,145 CPU-s) on two of this machine's eight cores, pinned
with taskset, measured with `/usr/bin/time -v` earlier on the same day (that run ended with exit status 2,
because its copy of the lock lacked the device_stress_startup row, but every bench ran). The clean-clone `.ci/run`
of c72df3c, with an empty HOME, took 10,154 s user and 93 s sys (10,247 CPU-s, 12 % more) in 1 h 40 min. It was
pinned to two cores for its first 70 minutes, which other work shared for part of that time, and then allowed all
eight, although signoff kept the two jobs that it had chosen at the start. The CPU grew because cmfb_start now
saves every node for its stress figure and the trim bank, the reset switches and the tail capacitors add devices
to every macro bench. It is not halved, so the item stays on the pending list. A machine with two cores would need
about 90 minutes at this CPU, within CI's 120 minutes but with little to spare.

Magic extracts every finger of ota1 as its own device (336 instances, 16 of them dummies with every terminal on
vss), and ngspice evaluates each one. Benches without mismatch (modulator_dc with its block runs, ota1_noise and
both loop benches) now include a reduced copy of the netlist (tools/reduce_netlist.py). Dummies are dropped and
fingers with the same model, size and nets are merged into one device with m = mult = the finger count and their
summed diffusion, which leaves 74 transistors in ota1. ota1_offset keeps the netlist as extracted, because each
instance draws its mismatch in netlist order. CPU (user + sys of `signoff sim`, one corner each, this machine, one
session, runs under build/cpu):

| Bench | Run | Before | After | Figures |
|---|---|---|---|---|
| modulator_dc | tt, vin_fs=0.5 | 557 s (before_mdc) | 411 s (after1_mdc) | all equal except power_uw 159.13 to 159.12 |
| int1_loop | tt | 56.1 s (before_int1_loop) | 43.9 s (after1_int1_loop) | pm_deg 66.2, cm_pm_deg 81.27 both runs |
| ota1_noise | tt | 61.7 s (before_ota1_noise) | 49.2 s (after1_ota1_noise) | vn_rms_uv 3.139 both runs |
| ota1_offset | ss_cold, 2 samples | 79.1 s (before_off) | unchanged | |

In a 20-clock run of the same deck at tt, the reduced netlist took 44 s against 73 s, with the same 4340 time
points and 23552 iterations and the integrator outputs within 0.1 uV. modulator_dc's 160 clocks saved less (386.7
against 526.0 CPU-s of transient), measured while other workers loaded the machine. The power moved by one count of
its last digit, because the merged sums round differently and the step control took 4 fewer of 34,440 time points.
This is about 26 % of modulator_dc and 20 % of the loop and noise benches.

Further cuts were measured on a branch at 5a21eb4, each against an export of that commit at the same corner (runs
under build/cpu3 of that branch), and are not merged. A 20-clock settle of ota1_offset, instead of 30, took 1,128
CPU-s for its 40 samples against 1,620, with one range moving by 0.4 uV. cmfb_start and the boost bench as command
benches on the reduced netlist took 26 to 29 % and 30 to 40 % less, with the stress figures equal and the
common-mode figures moving by at most 0.11 mV, within their error against a reltol 1e-4 run. Changes to
modulator_dc's step control were dropped: a 20 ns maximum step moved the density from 0.50240 to 0.50096 and
doubled y1_diff_settle_mv, 50 ns gave 15 wrong decisions at tt, trapezoidal integration moved the power away from
the reltol 1e-4 reference (159.53 against 159.04 uW at tt), and a shorter latch window left the regeneration of some
clocks outside it. With the branch, `make test` would be about 6,800 CPU-s by estimate, still short of half.

modulator_dc also counts the comparator decisions that disagree with the sign of y2 by more than 0.1 mV. In the
earlier sign-off run of deefc28 there were 23 to 37 of 128 at ff_hot, with y2 up to 31.7 mV, because the
transient's time step was longer than the latch's regeneration there. A bench-only PWL source now puts breakpoints
every 0.2 ns across the rise of lclk, whose delay a short run of the clock generator measures at the same corner,
and the run of 3123d1c printed wrong_decisions = 0 at every corner and input. The density error at ff_hot fell from
0.3365 to 0.1923 % FS with it.

`make crossings` (doc/records/crossings.txt) ran every block's short bench and the whole macro at +0.5 FS at
ss_cold, at the two passive crossings and at ff_hot with vdd = 1.14 V on the present circuit. Every row that those
benches print was met there, and the whole macro's density error at +0.5 FS was 0.2404 % FS at worst
(ss_cold_caplow), in runs made before the comparator's breakpoints were added. `make trim-direction` shows the trim following the pin definition on the transistors: in test
mode at tt, code 15 gives a weighted density of +0.02163 with trim[4] = 0 and -0.02163 with trim[4] = 1, against
+/-0.0212 from the 10.576 mV range that ota1_offset measures at tt. The datasheet (doc/datasheet.rst) gives the
trim procedure and the residual at 0 C and 70 C for a code fused at 27 C.

## Model

model/boostmod.sv (module boostmod_model) is a real-number model of the modulator for Icarus Verilog, one clock a
step. It holds both delaying integrators with the capacitor ratios of the netlist and the resonator, finite gain as
a leak and a gain error through each feedback factor, linear and slewing settling in each phase, kT/C of every
sampling capacitor at the corner's temperature, OTA1's white noise folded through its closed loop and its 1/f
noise, OTA2's white noise, OTA1's offset with the trim, and the comparator's offset. All noise comes from one
seeded generator written out in the model. Every circuit parameter is a plusarg, and a missing one stops the run.

tools/block_params.py measures those parameters at the corner being judged, in three short ngspice runs through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST:

| Run | Parameters |
|---|---|
| ota1 alone in its phase-2 network, bench bias (.op, .ac, .noise, a 0.2 V step, and an offset servo at codes 0 and +/-15) | a0_1, tau1_s, slew1_vps, cp1_f, white and 1/f density, unity-gain frequency, offset, trim step |
| ota2 alone in its phase-2 network | a0_2, tau2_s, slew2_vps, cp2_f, white density |
| the MIM units of the netlist, the clock generator and the comparator | every capacitor from its unit count and the unit's capacitance at the corner, the phase-2 width, the comparator's offset by bisection from reset with 10 ps steps |

model_sndr prints every parameter with its run and the SNDR of a 1 kHz tone at -6 dBFS over 65536 clocks
(tools/spectrum.py: 4-term Blackman-Harris window after the record's mean is taken off, coherent odd bin, noise
from bin 1 at 30.5 Hz to 7.8 kHz, so the band's 10 to 15 Hz is left out, about 1 % of the noise by estimate). modulator_dc runs the model
with the same kind of parameters at the transistors' input, mode and clocks, and prints model_error_pct.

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
(tools/trim_flow.py) runs the kit's stock OpenROAD flow for sky130hd from flow/trim_engine/ with a 500 ns clock,
CORNERS = slow fast and a 5 % derate. No sky130_fd_sc_hd Liberty covers 1.14 V, so the slow corner is the kit's
lowest-voltage view (ss_n40C_1v28).

## Use

On a fresh machine with the tools of this workplace (ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make sim` | the whole modulator on transistors at tt, DC inputs at -0.5, 0 and +0.5 of full scale |
| `make test` | unit tests of the measurement code, the layouts, then `signoff run` on signoff/boostmod.toml, signoff/ota1.toml and signoff/boost.toml, whole, then the pending list |
| `make layout` | draws ota1 and the boost driver with Magic into build/layout/ota1.gds and build/layout/boost.gds |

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
| `make model-sweep` | model_sndr at tt, ss_cold and ff_hot, then the model from -80 to 0 dBFS with each run's parameters, and the spectrum plot at ff_hot |
| `make cmfb-ref-step` | a 1 uA ibias step in the running macro at tt, ss_cold and ff_hot, for the stability of ota1's CMFB reference loop |
| `make start-states` | a 10 us supply ramp from 0 V and a 1.5 FS input overload for 20 us, at tt and ff_hot_caphigh, with the settled common mode and the device stress of each |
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
| layout/ | the Magic scripts that draw ota1 and the boost driver, the row and trunk procedures they share, and the plot script |
| benches/ | plain ngspice decks and the bench harness (source impedances and loads of the plan) |
| model/ | the real-number model of the modulator and its stimulus testbench |
| rtl/, tb/, flow/ | the trim engine, its Icarus testbenches and its OpenROAD design files |
| tools/ | command benches and measurement code (density, device stress, boost levels, loop gain, trim search, block parameters, model runs, spectrum, trim benches and flow) |
| tests/ | pytest tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, recorded runs and plots |
