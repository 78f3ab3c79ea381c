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
```

## Results

The first OTA (ota1 with its SC CMFB and trim DAC) is drawn in Magic and every macro bench simulates its extracted
netlist (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. No figure
comes from the model yet. Unless a row says otherwise, the figures come from `.ci/run` on a clean clone of commit
deefc28 (2026-12-23, the sign-off run of `make test`), which ended OPEN for boostmod and PASS for ota1.

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| density_error_tt | at most 1 % FS | 0.2404 % FS (3 values from 0 to 0.2404) | tt vin_fs=-0.5 | ota1 extracted | modulator_dc |
| density_error | at most 2 % FS | 0.3365 % FS (9 values from 0 to 0.3365) | ff_hot vin_fs=-0.5 | ota1 extracted | modulator_dc |
| power | at most 380 uW | 159.31 uW (3 values from 159.16 to 159.31) | tt vin_fs=0.0 | ota1 extracted | modulator_dc |
| vboost_min | at least 1.6 V | 1.6242 V (5 values from 1.6242 to 1.8434) | ss_cold_caplow | ota1 extracted | boost |
| vboost_max | at most 1.9 V | 1.8739 V (5 values from 1.6902 to 1.8739) | ff_hot_caphigh | ota1 extracted | boost |
| device_stress | at most 1.95 V | 1.8776 V (5 values from 1.6902 to 1.8776) | ff_hot_caphigh | ota1 extracted | boost |
| trim_residual | at most 0.5 mV | 0.4424 mV, 40 of 40 samples measured (from 0.001) | ff_hot sample 18 | ota1 extracted | ota1_offset |
| offset_untrimmed | at most 7.5 mV | 1.8727 mV, 40 of 40 samples measured (from 0.0401) | ff_hot sample 9 | ota1 extracted | ota1_offset |
| trim_range | at least 7.5 mV | 7.8259 mV, 40 of 40 samples measured (up to 13.188) | ss_cold sample 13 | ota1 extracted | ota1_offset |
| ota1_noise | at most 10 uV rms | 3.52 uV rms (3 values from 3.013 to 3.52) | ff_hot | ota1 extracted | ota1_noise |
| int1_phase_margin | at least 55 deg | 66.2 deg (3 values from 66.2 to 71.87) | tt | ota1 extracted | int1_loop |
| int1_cm_phase_margin | at least 55 deg | 74.97 deg (3 values from 74.97 to 101.85) | ff_hot | ota1 extracted | int1_loop |
| int2_phase_margin | at least 55 deg | 80.51 deg (3 values from 80.51 to 86.23) | ff_hot | ota1 extracted | int2_loop |
| int2_cm_phase_margin | at least 55 deg | 99.15 deg (3 values from 99.15 to 103.51) | ff_hot | ota1 extracted | int2_loop |
| cmfb_startup | at most 30 mV | 6.724 mV (6 values from 2.0049 to 6.724) | ff_hot rail=1 | ota1 extracted | cmfb_start |
| input_cm_startup | at most 30 mV | 9.599271 mV (6 values from 2.0891 to 9.5993) | ss_cold rail=1 | ota1 extracted | cmfb_start |
| ota1_noise_extracted (ota1.toml) | at most 10 uV rms | 4.7413 uV rms (3 values from 4.3041) | ff_hot | extracted | ota1_alone |
| model_agreement, sndr | | not built yet | | | |

The operating-point benches (both loop benches, ota1_noise and ota1_offset) settle the clocked macro in a
transient of their own and then solve a second deck without the eight boost drivers. There each boosted net is
driven at its settled level, the CMFB nodes and one input of each OTA are servoed to the settled output common
mode and difference, and the solution starts from every node's settled state. Each bench prints its held nodes and
refuses an operating point more than 10 mV from the settled output common mode or difference.

The drawn ota1 passes its own configuration (signoff/ota1.toml) in the same CI run: zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match, 2.90 pF of extracted wiring, 50,278 um2, and the planted
layout fault caught by LVS.

The whole `.ci/run` took 2722 s (45.4 minutes) on 8 cores with nothing else running, within the 120-minute
limit but over the 30-minute aim. The nine modulator_dc runs hold it up. Each ngspice run now uses one thread (they
used two before, unasked), and eight modulator_dc runs in parallel took about 1,150 s of wall time each, the
longest 1270 CPU-s. That is more than half of the bench's 30 minutes. An earlier clean-clone run of 87c2ec4, made
while other simulations shared the machine, pushed four of them past the time-out and ended SIGNOFF FAIL.

`make crossings` (doc/records/crossings.txt) ran every block's short bench at ss_cold, at the two passive crossings
and at ff_hot with vdd = 1.14 V on the circuit of commit e34ef3a, which is the circuit of this run. Every row that those benches print was met there: vboost_min 1.6242 V at ss_cold_caplow, vboost_max 1.8739 V and device stress 1.8776 V at ff_hot_caphigh, int1 margins of 60.1 deg (differential, ss_cold_caplow) and 75.3 deg (common mode, ff_hot at 1.14 V) at worst, int2 margins of 81.3 and 99.4 deg, and start-up errors of 5.5 mV (output) and 9.6 mV (input). The whole-macro part at +0.5 FS was stopped before it finished and is still open.

The trim follows the pin definition on the transistors. In test mode at tt on the present circuit, code 15 with trim[4] = 0 gives a weighted density of +0.02163 (charge balance +0.02164) against +0.0212 from the 10.576 mV range that ota1_offset measures at tt (`make trim-direction`, recorded in doc/records). The run with trim[4] = 1 did not finish in its 30 minutes on a shared machine. The earlier record, on the schematic ota1, gave -0.0216 for that side.

## Use

On a fresh machine with the tools of this workplace (ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make sim` | the whole modulator on transistors at tt, DC inputs at -0.5, 0 and +0.5 of full scale |
| `make test` | unit tests of the measurement code, the ota1 layout, then `signoff run` on signoff/boostmod.toml and signoff/ota1.toml, whole, then the pending list |
| `make layout` | draws ota1 with Magic into build/layout/ota1.gds |

`signoff` is the project's sign-off tool and is needed to run the benches and judge them. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
Python needs numpy and pytest (`pip install numpy pytest`); the datasheet plots also need matplotlib.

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
| layout/ | the Magic script that draws ota1, and its plot |
| benches/ | plain ngspice decks and the bench harness (source impedances and loads of the plan) |
| tools/ | command benches and measurement code (density, device stress, boost levels, loop gain, trim search) |
| tests/ | pytest tests of the measurement code; tests/faults holds the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, recorded runs and plots |
