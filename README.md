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
f27c682 (2026-12-23, the sign-off run of `make test`). That run ended SIGNOFF FAIL on the two rows below that were
then mended. After it, vboost_min missed at ss_cold_caplow once the drawn ota1 added 6 to 7 fF of wiring to g1 and
g2, and the loop bench dropped both margins when only the common-mode one could not be read.

| Row | Limit | Figure | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| density_error_tt | <= 1 % FS | 0.19 % FS (0.00 at 0 FS) | tt, -0.5 FS | ota1 extracted | modulator_dc |
| density_error | <= 2 % FS | 0.29 % FS | ff_hot, -0.5 FS | ota1 extracted | modulator_dc |
| power | <= 380 uW | 143.2 uW | tt | ota1 extracted | modulator_dc |
| vboost_min | >= 1.60 V | 1.617 V (17 mV margin) | ss_cold_caplow | ota1 extracted, `signoff sim` of commit e1188af at ss_cold_caplow, ff_hot_caphigh and tt | boost |
| vboost_max | <= 1.90 V | 1.881 V (19 mV margin) | ff_hot_caphigh | the same run | boost |
| device_stress | <= 1.95 V | 1.881 V | ff_hot_caphigh | the same run | boost |
| trim_residual | <= 0.5 mV | 0.479 mV, 40 of 40 samples | ff_hot | ota1 extracted, commit 436c4ea (see below) | ota1_offset |
| offset_untrimmed | <= 7.5 mV | 1.99 mV, 40 of 40 samples | ss_cold | ota1 extracted, commit 436c4ea (see below) | ota1_offset |
| trim_range | >= 7.5 mV | 7.92 mV, 40 of 40 samples | ss_cold | ota1 extracted, commit 436c4ea (see below) | ota1_offset |
| ota1_noise | <= 10 uV rms | 3.73 uV (3.25 at tt, 3.00 at ss_cold) | ff_hot | ota1 extracted | ota1_noise |
| ota1_noise_extracted (ota1.toml) | <= 10 uV rms | 4.57 uV (4.38 at tt, 4.28 at ss_cold) | ff_hot | extracted | ota1_alone |
| int1_phase_margin | >= 55 deg | 64.0 deg (65.5 at ss_cold, 68.8 at ff_hot) | tt | ota1 extracted, commit 436c4ea | int1_loop |
| int1_cm_phase_margin | >= 55 deg | not measured | | | int1_loop |
| int2_phase_margin, int2_cm_phase_margin | >= 55 deg | not measured | | | int2_loop |
| cmfb_startup | <= 30 mV | 8.1 mV | ff_hot, from vdd | ota1 extracted | cmfb_start |
| input_cm_startup (own row) | <= 30 mV | 15.7 mV | ss_cold, from vdd | ota1 extracted | cmfb_start |
| model_agreement, sndr | | not built yet | | | |

Since that run, ota1's first-stage divider was shortened, xm6 and xm7 were enlarged, and the operating-point
benches were rebuilt without the boost drivers (see the design notes). On that circuit (commit e34ef3a), `signoff
sim` of int1_loop gave 66.2, 66.2 and 71.9 deg (differential) and 81.3, 101.9 and 75.0 deg (common mode) at tt,
ss_cold and ff_hot, ota1_noise gave 3.52 uV at ff_hot, and modulator_dc at ss_cold, +0.5 FS gave 145.89 uW. The
int2 loop read 83.5 deg (differential) and 101.6 deg (common mode) at tt. Every row that `make crossings` printed
was met (doc/records/crossings.txt). A clean-clone CI run of this circuit had not finished when this page was
written, so the table above is still that of f27c682.

The drawn ota1 passes its own configuration (signoff/ota1.toml) in the same CI run: zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match of 112 devices and 17 ports, 2.85 pF of extracted wiring,
49,459 um2, and the planted layout fault caught by LVS.

Run times in that CI run (ngspice CPU on this machine, eight runs in parallel):

| Run | CPU |
|---|---|
| modulator_dc, one input (the longest run, tt at -0.5 FS) | 645 to 819 s, against a plan budget of 8 CPU-minutes (480 s) |
| ota1_offset, one mismatch sample | 45 to 101 s, against a plan budget of 1 CPU-minute |
| whole `.ci/run` on 8 cores | 1731 s (28.9 minutes), verdict SIGNOFF FAIL on the two rows mended after it |

A quiet modulator_dc run takes about 300 s (305 s at ss_cold, +0.5 FS), a third less than before trtol was
raised to 14. The power at typical is 143.2 uW, about 5 uW of it from the references and ibias.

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
| `make plots` | the PNG plots in `doc/` from the last tt runs |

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
| doc/ | design review, design notes, recorded runs and plots |
