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

The swing record gives the largest instantaneous excursion from 0.60 V per side after settling, switching
spikes included, and the settled level of each integrator output at the end of each phase. At +/-0.9 FS with the
drawn ota1 (commit f6262f2), the phase-end levels lie between 0.4725 and 0.7146 V, inside the 0.25 to 0.75 V switch
window. The instantaneous peak of integrator 1 reaches 185 mV from 0.60 V (0.785 V) in the switching spikes.

The trim-direction record was made on commit fd41f40, whose circuit is that of e34ef3a. In test mode at tt, code
+15 gave a weighted density of +0.02163 with trim[4] = 0 and -0.02163 with trim[4] = 1 (charge balance +0.02164
and -0.02158), against +/-0.0212 from the 10.576 mV range that ota1_offset measures at tt, and code 0 gave 0 with
either sign.

The crossings record holds boost, cmfb_start and both loop benches (run on commit fd41f40) and modulator_dc at
+0.5 FS (run on commit d59c707, whose modulator_dc and circuit are those of fd41f40) at every crossing. Every row
that these benches print was met. The whole macro at +0.5 FS gave density errors of 0.0962 % FS at ss_cold,
0.2404 % at ss_cold_caplow, 0.0962 % at ff_hot_caphigh and 0.1923 % at ff_hot with vdd = 1.14 V.
