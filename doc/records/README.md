# Recorded runs

These files are the console output of the `signoff sim` commands that the recorded make targets run, committed as
they came out, misses included, with the bench's own summary lines from its command log appended. Each line names
its bench, corner and parameters.

| File | Target | Made by |
|---|---|---|
| swing_0p9fs.txt | `make swing` | modulator_dc at tt, -0.9 and +0.9 FS, with the integrator peaks per side |
| cmfb_start_code15.txt | `make trim-start` | cmfb_start at tt from both rails with trim code +15 |
| trim_direction.txt | `make trim-direction` | the whole macro in test mode at tt, codes 0, +15 and -15, with the charge-balance density, and ota1_offset at tt |

The swing record takes the largest instantaneous excursion from 0.60 V per side after settling, switching spikes
included. Integrator 1 reaches 210 mV (0.81 V) and integrator 2 101 mV at 0.9 FS, against the plan's estimate of
116 mV and 99 mV for the settled levels. The 0.81 V peak lies outside the 0.25 to 0.75 V switch window; whether
the settled level does too is not yet separated, so the case is on the pending list.
