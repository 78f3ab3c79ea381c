# Recorded runs

These files are the console output of the `signoff sim` commands that the recorded make targets run, committed as
they came out, misses included, with the bench's own summary lines from its command log appended. Each line names
its bench, corner and parameters.

| File | Target | Made by |
|---|---|---|
| swing_0p9fs.txt | `make swing` | modulator_dc at tt, -0.9 and +0.9 FS, with the integrator peaks per side |
| cmfb_start_code15.txt | `make trim-start` | cmfb_start at tt from both rails with trim code +15 |
| trim_direction.txt | `make trim-direction` | the whole macro in test mode at tt, codes 0, +15 and -15, with the charge-balance density, and ota1_offset at tt |
| crossings.txt | `make crossings` | boost, cmfb_start, both loop benches and modulator_dc at +0.5 FS at ss_cold, at the two passive crossings (ss_cold_caplow, ff_hot_caphigh) and at ff_hot with vdd = 1.14 V |
| trim_drift.txt | `make trim-drift` | ota1_offset on 20 mismatch samples at tt, then the sample with the largest untrimmed offset at 0 C and 70 C with its 27 C code held |
| boost_corners.txt | `make boost-corners` | the boost bench at ss_cold and ff_hot, whose raw files doc/boost_corners.png plots |
| model_sweep_tt.txt, model_sweep_ss_cold.txt, model_sweep_ff_hot.txt | `make model-sweep` | model_sndr at the corner, then the model from -80 to 0 dBFS with the parameters of that run |
| cmfb_ref_step.txt | `make cmfb-ref-step` | the running macro at tt, ss_cold and ff_hot with 1 uA stepped into ibias, the output common-mode error of integrator 1 clock by clock (its peak and overshoot figures are misread, see the design notes) |
| start_states.txt | `make start-states` | power_ramp, overload and clock_restart at tt and ff_hot_caphigh, with each run's post log |
| start_crossings.txt | `make start-crossings` | cmfb_start from either rail, at a supply step and with the supply up, at ss_cold_caplow and at ff_hot with vdd = 1.14 V |
| ota1_alone_grid.txt | by hand, commands in the file | ota1_alone at tt, ss_cold and ff_hot on 10 Hz and 5 Hz grids, the old chokes beside them, and ota1_noise at ff_hot on four grids |

The swing record gives the largest instantaneous excursion from 0.60 V per side after settling, switching
spikes included, and the settled level of each integrator output at the end of each phase. At +/-0.9 FS on the
circuit of commit 897663e, the phase-end levels lie between 0.4971 and 0.7139 V, inside the 0.25 to 0.75 V switch
window. The instantaneous peak of integrator 1 reaches 166.5 mV from 0.60 V (0.767 V) in the switching spikes. The
density errors are 0.4327 % FS at -0.9 FS and 0.0962 % FS at +0.9 FS, and the model, run at the same input with the
tt block parameters, differs from the transistors by 0.3846 and 0.0481 % FS.

The trim-direction record was made on commit fd41f40, whose circuit is that of e34ef3a. In test mode at tt, code
+15 gave a weighted density of +0.02163 with trim[4] = 0 and -0.02163 with trim[4] = 1 (charge balance +0.02164
and -0.02158), against +/-0.0212 from the 10.576 mV range that ota1_offset measures at tt, and code 0 gave 0 with
either sign.

The crossings record holds boost, cmfb_start and both loop benches (run on commit fd41f40) and modulator_dc at
+0.5 FS (run on commit d59c707, whose modulator_dc and circuit are those of fd41f40) at every crossing. Every row
that these benches print was met. The whole macro at +0.5 FS gave density errors of 0.0962 % FS at ss_cold,
0.2404 % at ss_cold_caplow, 0.0962 % at ff_hot_caphigh and 0.1923 % at ff_hot with vdd = 1.14 V.

The trim-drift record ran on the circuit of deefc28. Of the 20 samples at tt, sample 9 has the largest untrimmed
offset (+1.8671 mV). The search chose trim[4] = 1 with magnitude 2 (code -2), which leaves +0.3413 mV at 27 C. With
code -2 held, the residual is +0.3830 mV at 0 C and +0.2847 mV at 70 C, so both ends stay inside 0.5 mV on this
sample. The untrimmed offset moves by 8 uV across 0 to 70 C, while the mean step (the shift from code -15 to +15,
over 30) grows from 0.6866 to 0.7356 mV, or 7 %, where a step proportional to absolute temperature would grow by
26 %. The residual therefore moves by 0.10 mV across the range, about 5 % of the untrimmed offset against the 14 %
that the design estimated. signoff draws samples 1 to N,
so the second run repeats samples 1 to 9 at both temperatures with code -2. Its fused_offset_mv summary covers
those samples too, but only sample 9 was fused at code -2, and only its figures belong to the record. The two runs
took 1627 and 1263 CPU-s of ngspice, two processes at a time.

The boost-corners record holds the boost bench at ss_cold and ff_hot on the circuit of deefc28, with each run's
post log. Its figures equal those of the deefc28 sign-off run at the same corners.

Each model-sweep record starts with a model_sndr run at its corner, which measures the model's parameters in short
block runs and prints them with their sources. The sweep then runs the model with exactly those parameters (read
from the command line of model_sndr's own tone run, because the printed table is rounded) for a tone near 1 kHz at
each level, with seed 20261, 1024 settling clocks and 65536 analysed. Its -6 dBFS point therefore repeats
model_sndr's figure. At 0 dBFS the input is beyond the stated +/-0.9 FS range, and the SNDR falls to about 48 dB at
every corner. The sweep records ran on the model of this tree, not in CI, and the model's agreement with the
transistors is not part of them.

The start-states and start-crossings records ran on commit 0dc0ad5, with ota1, ota2 and the drivers extracted. The
reset's common-mode trip stayed off through the overload (rst at most 0.6 mV), and the worst device there is sc2's
top-plate switch at 1.930 V (ff_hot_caphigh). The clock restart starts from the DC operating point with clk low.
At ff_hot_caphigh that state has the trip holding ota1's output common mode at 0.843 V with rst at 0.49 V, and the
restart reads 1.8723 V. At tt the stopped outputs rest at 0.55 and 0.57 V and the restart reads 1.7731 V. At the
crossings every row that cmfb_start prints was met, the worst being 1.6826 V, 6.69 mV and 8.40 mV, all at
ss_cold_caplow from vdd.
