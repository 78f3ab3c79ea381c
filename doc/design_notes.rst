Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix that went in.

Comparator copied its previous decision
  Every 1 mV decision repeated the large decision before it. The NAND SR latch sat straight on the StrongARM
  outputs, and its state-dependent load acted as an offset of more than 1 mV. Two inverters now drive each side
  of the latch, and they are in the same state at every evaluation.

Comparator too slow at ss_cold
  A 1 mV decision took 16 ns at ss_cold, because the input pair is in weak inversion at 0.6 V and 0 C. The pair
  was widened to W = 8 um and the tail to W = 4 um, which gives 4.5 ns. The speed falls steeply with the input
  common mode (27.6 ns at 0.50 V), so OTA2's output common mode must stay at or above about 0.55 V.

ibias pin above 2 V during power-up
  At ss_cold the ibias pin rose to 2.07 V during the supply ramp, because the cascode gate of the bias mirror is
  missing until vdd can bias its PMOS mirror. A start-up device from ibias to the cascode gate, off in normal
  operation, holds the peak at 1.11 V.

Bias current lost in the bench's shunt resistor
  A 5 uA source with 1 MOhm in parallel delivers only 4.4 uA, because the pin sits at 0.51 to 0.60 V. The
  benches now drive ibias from 5.56 V through 1 MOhm, which gives 5 uA at the typical pin voltage.

VCMI collapsed after power-up
  The first whole-modulator run started with the OTA inputs near 0 V and the outputs near 1.05 V. As the CMFB
  pulled the outputs to 0.60 V the integrating capacitors carried the inputs to about -0.35 V, and the top-plate
  resets then drew the SC-divided VCMI down to -0.2 V, where it stayed for more than 100 clocks. The 1 pF SC
  dividers cannot return the 12 pC of common-mode charge that the sampling capacitors move. cmref is now a
  resistive string of ten 5.2 kOhm high-resistance poly units from refn to refp (9.6 uA from the references),
  with the hold capacitors kept as decoupling. Both OTAs' inputs then return to VCMI within 15 mV in 40 clocks
  at tt.

The extra-high-resistance poly model aborted the operating point
  The first resistive string used the xhigh_po device. Its body resistance is an expression of the voltage across
  it, and during gmin stepping ngspice evaluated it out of range ("-inf out of range for abs"), which voids the
  run. The string now uses the linear high_po device.

Boosted gates held through 1 MOhm read 1.25 V at DC
  At DC the boost driver's output PMOS ties its gate net to the top plate, which the clamp holds at vdd, so a
  1 MOhm hold lost to it by 0.5 V. Boosted gates are held through 10 Ohm instead. The 1 MOhm hold stays on the
  CMFB nodes and OTA inputs, where it only has to beat gmin.

Whole-modulator runs were too slow
  The first 160-clock run took 14 to 18 CPU-minutes at tt, with about 290 time points a clock at 24 ms each. The
  0.5 ns tstep capped every step in the quiet part of each phase, and the default tolerances cost many Newton
  iterations on the small internal nodes of the eight boost drivers. The transient benches now use tstep = tmax =
  10 ns, KLU, reltol 2e-3, abstol 1e-10 and vntol 10 uV, which halves the time a clock. Operating points that
  are measured after a settling transient go back to reltol 1e-4 and vntol 0.1 uV.

Held CMFB node gave the wrong output common mode
  The first benches held the CMFB node at its mean over phase 2. At DC the outputs then sat 20 to 35 mV below
  the 0.60 V that the running circuit kept, at either OTA. The CMFB node is not flat within a clock, and the second
  stage follows the mean of its current rather than of its gate voltage, so no plain mean of the node reproduces
  the running output common mode at every corner. The CMFB hold now starts at the node's mean over the last
  whole clock and is trimmed at DC by a bench-only servo until the output common mode equals its settled mean;
  the bench prints how far the held level lies from the mean. A 1 MH choke in every hold except the gates' keeps
  the holds out of .ac and .noise, where a 1 MOhm hold would shunt the capacitive CMFB node and open the
  common-mode loop at low frequency.

Recharge switch too weak at ss and 1.14 V
  The g5v0d10v5 recharge NMOS has a body-affected threshold near 1.0 to 1.1 V and a gate of at most twice vdd, so
  it has almost no overdrive at ss_cold, and charge sharing left the bootstrap top plate near half of vdd. An lvt
  PMOS clamp now sets the top plate to exactly vdd and a second lvt PMOS precharges the gate net from vdd in a short
  window. Their n-wells sit on the top plate and their gates are lifted from the doubler, so they stay off while the
  gate is boosted.

Idle boost driver drew 25 uA and came up low
  With its input held low for many clocks, the doubler's low node sagged to about 0.5 V, which turned the
  precharge PMOS on against the pull-down. The first high after idle reached only 1.44 V at ss_cold. A weak hold of
  the precharge gate to the top plate, a keeper on the doubler node, an n-well rail that follows the doubler and a
  longer lift delay fixed it (1.62 V on the first high after idle at ss_cold_caplow).

Top plate forward-biased the n-wells at the fall
  The output PMOS could not follow a fast bottom-plate fall, and the top plate dropped to 0.8 V. The clamp now turns
  on at the fall, the bottom plate falls gently, and the gate is released only after the bottom plate is down.

MOS bootstrap capacitor rejected
  A thin-oxide MOS Cb was tried to track the gate load across the cap corners, but its capacitance moves from 21 to
  51 fF between 0.4 and 1.2 V, so the MIM Cb stayed. The cap corners spread k from 0.429 to 0.482, about 20 mV of
  margin at each boost limit.

Clock generator lag window
  Inverter delay changes by a factor of 1.9 between ff_hot and ss_cold, so a 3 +/- 1 ns lag of the delayed phases
  fits only with the lag set to 2.65 ns at tt (2.10 ns at ff_hot, 3.84 ns at ss_cold).

OTA CMFB reference off by up to 77 mV
  A diode-connected replica for the CMFB reference left the output common mode 32 to 77 mV low, because its drain
  sat far from 0.60 V and its narrow devices did not scale with the wide ones. A one-ninth replica of the second
  stage built from the same finger is now held at VCMO by a small amplifier, which first oscillated until it got
  0.07 uA of bias, a 0.45 pF Miller capacitor and 0.45 pF to vss.

Nulling resistor out of range at ss_cold
  A triode nulling resistor with its gate on vdd and its source on the first-stage output ranged from 2.8 to 45 kOhm
  across corners, which left 20 degrees of margin at ss_cold. The Miller capacitor now returns through the resistor to
  a tap in the middle of the split first-stage load, at about 0.03 V, where the resistor has about 1 V of drive.

First-stage common mode floated at ss_cold
  An NMOS triode divider across the first-stage outputs went nearly open at ss_cold, and the outputs sat at 0.04 V
  for about 6 us after a start from 0 V. A PMOS triode divider with its gate on vss and its well on the divider tap,
  with bypass capacitors, replaced it.

Trim steering starved the half units
  NMOS steering switches left too little headroom for the half-unit sources, and code 15 gave 1.4 mV instead of
  14 mV. PMOS steering switches fixed it.

Input pair squeezed at ff_hot
  With the pair bulk on the tail, the pair had only 0.13 V across it at ff_hot and A0 fell to 48 dB. The pair bulk
  is now on vdd, the pair is longer (L = 1.5 um) and the PMOS loads longer.

Mismatch of m-devices
  A kit device with m = N draws one mismatch sample for all N fingers, which made the offset estimate 4.2 mV instead
  of 1.6 mV. Every m = N on a kit device now also carries mult = N, which the kit's mismatch model divides by.

Boosted level low in the macro at ss_cold_caplow
  On the standard load the driver gave k = 0.456 at tt, but in the macro k came out at 0.442, because the real
  switches and dummies carry more gate charge than the standard load, and the g2 driver dipped to 1.594 V in the
  third clock after power-up at ss_cold_caplow, under the 1.60 V limit. Cb was widened from 5.38 to 5.50 um, which
  raises every boosted level by about 13 mV at 1.14 V and 14 mV at 1.26 V.

More gmin and source steps broke the held operating points
  After the int2 loop bench's held operating point failed to converge at tt, the .op benches were given 100 gmin
  and 100 source steps. The offset bench then failed in most mismatch samples, and some converged to a CMFB node
  near 6 V, so the change was taken back. The int2 loop at tt stays on the pending list.

Trim direction read backwards from the start state
  A test-mode run at code +15 with trim[4] = 0 counted fewer ones than code 0, and a bench-only source of +5 mV in
  series with ota1's positive input gave a weighted density of -0.0106, both against a charge-balance reading of
  sc1. The circuit was not at fault. The transient starts from an operating point in which .ic holds the OTA
  inputs at VCMI, so any offset, trimmed or planted, drives y1 to the rail there (y1p - y1n = +1.05 V for +5 mV).
  The loop then spends the first clocks working that charge off integrator 1, and the second-order loop overshoots
  into the counted window, which moved the 128-clock count by more than the step it was meant to show. With the
  offset stepped in after the start, integrator 1 alone (DAC decision held alternating, input shorted) ramped by
  +0.635 mV a clock for +5 mV, as charge balance predicts (+0.625). modulator_dc now also starts y1 and y2 at 0.60 V,
  and modulator_dc prints a density corrected by the change of integrator 1's state over the counted clocks, which
  no start state can bias. With that start at tt: +5 mV gives +0.0101 (corrected +0.0102), -5 mV gives -0.0106
  (-0.0102), and code 15 gives +0.0221 with trim[4] = 0 and -0.0221 with trim[4] = 1 (corrected +/-0.0216). So
  trim[4] = 1 lowers the count of ones, as the pin is defined, and the circuit and ota1_offset's reading stay as
  they were.

Boosted level tied to the cap corner
  The MOS dummies that bring every boosted net to the same gate load do not follow the MIM corner, whereas Cb does,
  so k spread from the cap corners alone. vboost_min was met by 4.9 mV at ss_cold_caplow and vboost_max by 10.2 mV
  at ff_hot_caphigh. The dummies are now MIM capacitors of the same lift charge (1.485 fF a um of gate width between
  1.2 and 1.7 V, measured on the kit model), so most of each net's load follows Cb. The same boost bench then gives
  1.6157 V at ss_cold_caplow (15.7 mV margin), 1.8742 V at ff_hot_caphigh (25.8 mV margin) and a stress of 1.9115 V
  (was 1.9241 V), with tt unchanged at 1.7408 V. The total load on each net is the same, so the pump energy is too.
