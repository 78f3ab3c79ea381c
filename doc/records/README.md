# Recorded runs

These files are the console output of the `signoff sim` commands that the recorded make targets run, committed as
they came out, misses included, with the bench's own summary lines from its command log appended. Each line names
its bench, corner and parameters.

| File | Target | Made by |
|---|---|---|
| swing_0p9fs.txt | `make swing` | modulator_dc at tt, -0.9 and +0.9 FS, with the integrator peaks per side |
| cmfb_start_code15.txt | `make trim-start` | cmfb_start at tt from both rails with trim code +15 |
| trim_direction.txt | `make trim-direction` | the whole macro in test mode at tt, codes 0, +15 and -15, with the charge-balance density, and ota1_offset at tt |

The swing record gives the largest instantaneous excursion from 0.60 V per side after settling, switching
spikes included, and the settled level of each integrator output at the end of each phase. At +/-0.9 FS with the
drawn ota1 (commit f6262f2), the phase-end levels lie between 0.4725 and 0.7146 V, inside the 0.25 to 0.75 V switch
window. The instantaneous peak of integrator 1 reaches 185 mV from 0.60 V (0.785 V) in the switching spikes.
