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
  On the drawn ota1 (commit fd41f40 circuit, ``make trim-direction``), code 15 gives +0.02163 with trim[4] = 0 and
  -0.02163 with trim[4] = 1 (corrected +0.02164 and -0.02158), against +/-0.0212 from the 10.576 mV range that
  ota1_offset measures at tt, so the step on the transistors is within 3 % of the offset bench's.

Boosted level tied to the cap corner
  The MOS dummies that bring every boosted net to the same gate load do not follow the MIM corner, whereas Cb does,
  so k spread from the cap corners alone. vboost_min was met by 4.9 mV at ss_cold_caplow and vboost_max by 10.2 mV
  at ff_hot_caphigh. The dummies are now MIM capacitors of the same lift charge (1.485 fF a um of gate width between
  1.2 and 1.7 V, measured on the kit model), so most of each net's load follows Cb. The same boost bench then gives
  1.6157 V at ss_cold_caplow (15.7 mV margin), 1.8742 V at ff_hot_caphigh (25.8 mV margin) and a stress of 1.9115 V
  (was 1.9241 V), with tt unchanged at 1.7408 V. The total load on each net is the same, so the pump energy is too.

OTA1 output common mode 11 to 15 mV off at ss_cold and in mismatch
  The replica, not the charge injection of the CMFB switches, set the error. In the offset bench at ss_cold,
  sample 1, the output common mode settled at 0.6130 V against VCMO at 0.5998 V. Of the 13.2 mV, the CMFB node sat
  11.0 mV above the replica's vref (replica mismatch), switch injection gave -2.2 mV and the replica amplifier's
  offset -1.5 mV. The replica was one ninth of a slice in single small fingers, whose threshold mismatch landed on
  vref directly and was doubled by the xm5 to xm6 current ratio. The replica is gone, and the reference amplifier
  now compares outp and outn with VCMO.

Split-pair sensing on one tail read the wrong common mode
  The first output-sensing amplifier put one device on outp and one on outn against two on VCMO, on one tail. The
  outputs settled 8 mV low (0.5917 V at ss_cold), because a weak-inversion pair on a shared tail balances the sum
  of exponentials of the two outputs, which a differential swing drags. Each output now has its own pair and tail
  against VCMO, and the two odd transfer functions cancel at the true common mode.

CMFB amplifier too slow for the offset bench
  With 0.9 pF integrating, ss_cold sample 12 read 0.6096 V after the bench's 30 settling clocks and 0.6026 V after
  60, because vref starts railed. The integrating capacitor was halved to 0.45 pF. The amplifier's own offset then
  left ff_hot sample 1 at 0.5899 V, 10.1 mV from 0.60 V, so its pairs and mirror were enlarged from 2/4 um to 4/8 um
  to halve their threshold mismatch.

CMFB node too heavy
  The stacked nine-finger CMFB devices put about 0.65 pF on cmc against 0.4 pF of sense capacitance, which divided
  the sensed common mode by about three and left the loop creeping through each phase. They are now one
  w = 6.75 um, l = 1.5 um device a side, and the switched capacitor equals the sense capacitor. A w = 4.5 um,
  l = 1 um device was tried first, but its flicker noise gave 2.5 uV a device at ff_hot. Later, when xm6 was
  given half of xm7's current (see "OTA1 output common mode kicked by slewing"), each side grew to w = 13.5 um,
  which the layout draws as two 6.75 um halves around the shared outn column.

First-stage loads dominated the noise
  At ff_hot the eight NMOS load devices gave 87 % of the 19.47 uV in band (6.3 to 6.6 uV each, nearly all
  flicker), the pair 3.2 uV a device. The loads keep their W/L of 0.5, so their current ratio with the second
  stage holds, but grow in area, with most of it in the lower device of each split finger, since gate area on the
  Miller tap cost phase margin (upper 4.5/7.5 with lower 4.5/1.5 gave 38.4 deg). The pair was doubled to
  w = 120 um. The bench then gives 8.68 uV at ff_hot and 4.37 uV at tt.

Trim range fell with the wider pair
  Doubling the pair raised its transconductance, which cut the trim range to 7.39 mV at ss_cold (9 of 20 samples
  under 7.5 mV). The half units were shortened from l = 4.1 um to 3.75 um, which restored 8.05 mV.

CMFB switches overstressed at power-up
  With the lighter CMFB node and vref starting at 0 V, the first phase-2 transfer of the switched capacitors
  pulled cmc to -0.18 V while g2 was boosted, so xs2d saw 2.04 V at ff_hot_caphigh. The CMFB amplifier's
  integrating capacitor is now split between vss and vdd, so vref powers up near half of vdd, and the worst stress
  in the boost bench is the boosted level itself (1.883 V).

Code -15 operating point converged on a false state
  In ota1_offset the operating point at code -15 failed every gmin and source step at a servo gain of 30, and
  ngspice fell back to a transient op, which settled at an output common mode of 0.464 V and an offset of 275 mV.
  Walking the code there step by step did not help, because each op starts again from scratch, nor did a DC sweep
  of trim[4] from code +15, which stalled. The two range visits now run at a servo gain of 1 (the reading is then
  within 0.1 %), and the bench fails whenever an operating point falls back to a transient op.

Held OTA inputs railed the outputs
  The .op benches held both OTA inputs through 1 MOhm at their separate settled means. Any difference between the
  two means that did not match the OTA's offset appeared across the open-loop gain, which at ff_hot put y1p at
  0.154 V and y1n at 1.039 V in the noise bench. The negative input is now held as before and the positive one is
  servoed until the DC output difference equals its settled mean, and the benches print that difference.
  The same servo on ota2's input broke the operating point of the int2 loop bench at every corner, so ota2's inputs
  are still held apart. The loop bench now refuses a held point whose output difference is more than 10 mV off
  the settled phase 2, which ota2's is (154 mV against -1.9 mV at tt).

Integrating CMFB amplifier railed at the operating point
  With its output free, the CMFB reference amplifier integrated the small output common-mode error of the held
  operating point to a rail, and the common-mode loop gain at 1 kHz came out with a phase of 180 degrees, which
  the margin routine turned into 456 degrees. vref is now held at its settled level through 1 kOhm and a choke, like
  the other held nodes (through 1 MOhm the amplifier pulled it 5 to 7 mV away).
  That mended tt and ff_hot on the schematic, but on the extracted core the loop gain still starts near 180 degrees
  at every corner, and the cause is not found. The margin routine now refuses a loop gain that starts more than
  90 degrees from zero, where it used to print 180 degrees plus the margin, which passed any lower bound.

A series cut resistor stalled the loop benches
  To take the boost drivers out of the linearised deck, a resistor was put between each driver and its gate net,
  to be opened before the .op. At 0.01 Ohm the ss_cold transient did not finish 2 clocks in 300 s. At 1 Ohm ss_cold
  ran, but at ff_hot the transient needed 28 Newton iterations a time point and the operating point came out with
  the OTA input holds 24 to 44 mV off. The int2 loop at tt stays open; the drivers must be left out of a second
  deck instead.

Looser tolerances faked the settling and the power
  Device bypass and chgtol = 1e-13 would have cut modulator_dc's CPU by 60 %, but against a run at reltol 1e-4 they
  raised the worst differential y1 settling tenfold (0.053 mV against 0.0042 mV) and moved the power by up to
  1.4 %. Only trtol = 14 was kept, which holds the power within 0.1 % and the settling figures within 10 %, and
  saves about 30 % of the CPU at ss_cold (434.6 s to 305.0 s at equal load).

Phase-end reading picked up the next phase
  With longer time steps, one step spanned the clock edge at ss_cold, so interpolating y1 at the crossing mixed
  the next phase into the differential settling figure (0.0507 mV against 0.0123 mV). Each phase is now read at
  the last time point before its clock crossing.

Layout: every device drawn on one spot
  The kit's MOS generator resets the box to the origin before drawing, so every device landed on the others. Each
  device is now drawn in its own cell and placed by its origin.

Layout: design-rule slips
  Snapping both corners of a via box to the 5 nm grid gave 0.255 um, under the via1 minimum, so the centre is
  snapped first. The tap ring's side contacts overlapped those of its bars (mcon.1) and now stop 0.6 um short. The
  pair ring's n-well came within 0.9 um of the next well (nwell.2a needs 1.27 um), so the next row starts 2.5 um
  above the ring. A trunk for a port with one strap was under the met3 minimum area, and vias of one net 0.45 um
  apart on a 0.3 um trunk left notches (met3.2), so trunks are now at least 1 um long and as wide as the pads.

Layout: long straps
  With the rows aligned on the left, every strap ran the full width and the extracted wiring came to 3.4 pF (xp
  236 fF). Rows now end beside the trunks, which gives 2.5 pF (xp 164 fF).

Boosted level low with the drawn ota1
  The extracted ota1 adds 6.8 fF of wiring to g1 and 6.2 fF to g2, which the schematic did not carry, and the g2
  driver's lowest high fell to 1.5948 V at ss_cold_caplow in the sign-off run. The g1 and g2 ballast capacitors are
  smaller by the same amounts, which gives 1.617 V.

Layout: latch-up spacing in the widened pair
  Drawing each 120 um pair device as 6 fingers of 20 um left diffusion in the middle of the pair's ring more than
  15 um from any tap (LU.3). The pair is drawn as 12 fingers of 10 um instead, which keeps every finger within about
  13 um of a tap bar, with the common centroid unchanged.

Chokes of the holds resonated with the servos
  On the extracted core the common-mode loop gain of integrator 1 started at 174 deg at 1 kHz, 8.1 in magnitude,
  and rose to 435 at 3.2 kHz with its phase back near 0 deg. The holds of the two servoed nodes (cmc1 and x1n)
  sense the OTA outputs and drive their node through 1 MOhm and a 1 MH choke, which is only 6.3 GOhm at 1 kHz, so
  the servos closed a loop of their own that resonated in the lowest decade of the sweep. With 1e12 H chokes the
  same deck read 84.0 deg at tt. Every hold now has the larger choke.

Boost drivers left out of the linearised decks
  The .op, .ac and .noise benches held each boosted gate through 10 Ohm against its driver's output stage, and
  servoing ota2's input in that deck broke the operating point at every corner. The settling transient now runs in
  a deck of its own, which prints each held node's settled level and writes every node's state over the last
  clock. The linearised deck leaves the eight drivers out, drives each boosted net from a source at its settled
  level, servos one input of each OTA, and starts from a .nodeset of every node's mean over the middle of the last
  phase 2. At tt the int2 loop then reads 83.5 deg (differential) and 101.6 deg (common mode).
  KLU has no matrix element for a node that only a source touches, and a .nodeset on such a node ended the run
  with "out of memory", so the linearised decks use the default solver. Without the .nodeset the operating point
  failed every gmin and source step.

ngspice ran on two threads
  No deck set num_threads, so each ngspice run used two threads (the loop bench took 355 CPU-s in 196 s), and a
  CI run with eight benches in parallel asked for sixteen. Every deck now sets num_threads to 1.

Integrator 1 common-mode loop gain with right-half-plane poles
  With the larger choke, the common-mode loop gain of integrator 1 read 84.0 deg at tt and 70.2 deg at ff_hot,
  but at ss_cold its phase rose from 2 deg at 1 kHz to 274 deg at unity gain, which the margin routine printed as
  454 deg. The loop broken at the CMFB node was itself unstable. With ota1's inputs tied to 1 uF the same deck read
  94.4 deg, so the inner loop ran from the outputs through the integrating capacitors to the input common mode and
  back through the OTA. Doubling the tail length changed nothing. The first-stage common mode was the weak point:
  the enlarged load gates put several pF on mid, which the 1 MOhm triode divider and its 0.2 pF bypass could no
  longer move above a few kHz, so the first stage took up any common-mode current that reached it. Shortening the
  divider devices from l = 4 um to 1 um gave 84.1 deg at ss_cold in the same deck, with the differential loop gain
  at 1 kHz 8 % lower (1193 against 1296). Tripling the bypass capacitors also cured it, but cost 18 deg of the
  differential margin. The margin routine now refuses a loop gain that leads its start by more than 90 deg before
  unity gain.

OTA1 output common mode kicked by slewing
  At +0.5 FS, ss_cold, y1's common mode still moved 1.85 mV in the last 20 ns of phase 2 at the worst clock, and
  more than 0.1 mV at 122 of the 128 counted phase-2 ends. The largest moves followed the clocks whose DAC charge
  adds to the input. The first stage then leaves its linear range and the class-A second stage slews unevenly,
  because xm5 pulls one output down hard while only xm7 lifts the other, so y1's common mode fell by up to 85 mV
  at the start of phase 2. The SC CMFB brought it back with a time constant of about 100 ns, because xm6 took only
  6 uA of xm7's 20 uA and both Miller capacitors load the output common mode. xm7 now has 12 fingers a side
  instead of 9 and xm6 is twice as wide, so xm6 takes about half of xm7's current. With the shorter first-stage
  divider as well, the worst change at ss_cold is 1.40 mV (phase 2) and 0.36 mV (phase 1), for 15 uW more
  (130.96 to 145.89 uW at ss_cold).

Stronger CMFB stalled the loop bench
  With 16 xm7 fingers a side and xm6 three times as wide, the common mode settled further (0.93 mV at ss_cold), but
  the int1 loop bench's held operating point on the extracted core failed at tt and ss_cold (every node NaN, then
  "Transient op failed"), in the single-deck bench of that time. The smaller step above was kept.

OTA1 first-stage common mode slower than a clock
  The enlarged first-stage loads put 1296 um2 of gate on mid, which reaches the first-stage outputs only through
  the divider and the 0.2 pF bypass capacitors, so mid follows the first-stage common mode over microseconds.
  After each slewing kick mid relaxes through the following phases, so y1's common mode ramps in phase 1 and the
  differential output keeps a slow tail in phase 2 (0.30 mV median in the last 20 ns at ss_cold). Probe runs of
  the schematic ota1 over clocks 33 to 44 at ss_cold, with mid driven by an ideal buffer of the first-stage common
  mode, lowered the phase-1 worst from 0.95 to 0.24 mV and the phase-2 differential median from 0.14 to 0.04 mV.
  Two circuit forms were tried and rejected. Bypass capacitors of 1.8 pF loaded the first-stage outputs and raised
  the phase-2 differential change to 4.6 mV. The lower load devices on their own gate node, fed from mid through
  2 MOhm, gave 0.07 mV of common-mode change in phase 1 but 0.39 mV of differential change in phase 2. The
  divider shortened to l = 1 um (above) took the worst differential change at ss_cold from 0.365 to 0.306 mV and at
  ff_hot from 0.245 to 0.164 mV, but alone it raised the worst common-mode change at ss_cold to 2.28 mV. This item
  stays open.

Comparator decisions set by the time step
  In the clean-clone sign-off run the comparator's decision disagreed with the sign of y2 in 23 to 37 of the 128
  counted clocks at ff_hot, with y2 as large as 31.7 mV, in up to 25 at tt (all under 0.84 mV) and in none at
  ss_cold, counted from the raw records with dout read at the fall of clk and y2p - y2n read 2 ns
  after the rise. Through the latch's regeneration the step control took steps of 0.2 to 0.3 ns, which at ff_hot is longer
  than the regeneration itself. The comparator alone, run from reset with 10 ps steps, has an offset of about
  0.1 uV, so these decisions were not the circuit's. The density rows were still met because the loop corrects
  its own errors.

  We tried step control on the comparator and clock generator alone with ideal inputs and the macro's options:

  - With 20 ps steps every input from 20 uV up resolved correctly at ff_hot, tt and ss_cold. Without them 20 mV
    went the wrong way at ff_hot.
  - The lclk edge itself moved with the step (7.2 to 9.8 ns after clk at ss_cold, 9.87 ns with 20 ps steps), so
    a breakpoint window placed at the fine-step edge can miss it unless it starts about 1 ns early.

  modulator_dc now adds a bench-only PWL source whose corners lie every 0.2 ns from 1 ns before to 2 ns after
  the rise of lclk, repeated every clock, and ngspice cuts its step at each corner. lclk's delay is measured at
  the same corner in a 530 ns run of the clock generator and comparator at 20 ps steps (5.33 ns at ff_hot,
  6.80 ns at tt, 9.88 ns at ss_cold), which took 22.6 CPU-s at ss_cold. The bench prints wrong_decisions, the number
  of counted clocks whose decision disagrees with y2 by more than 0.1 mV, and the largest such y2 in magnitude.

  Runs at vin_fs = 0, all on the same shared machine (CPU of the macro transient alone):

  ========  =======================  ===============  =========  ===========  ===========  =======
  Corner    Breakpoints              wrong_decisions  Density    Model error  Time points  CPU-s
  ========  =======================  ===============  =========  ===========  ===========  =======
  ff_hot    none                     31 (31.7 mV)     -0.00288   0.2885 %     23358        874
  ff_hot    0.4 ns, -1 to +2 ns      4 (0.24 mV)      0.00000    0 %          28964        934
  ff_hot    0.2 ns, -1 to +2 ns      0                0.00000                 33883        973
  ff_hot    0.1 ns, -1 to +2 ns      0                0.00000                 43546        1189
  ff_hot    0.1 ns, -0.5 to +1.5 ns  0                0.00000                 37247        1010
  tt        0.4 ns, -1 to +2 ns      0                0.00000    0 %          29315        898
  ss_cold   0.4 ns, -1 to +2 ns      0                0.00000    0 %          28341        947
  ========  =======================  ===============  =========  ===========  ===========  =======

  The 0.2 and 0.1 ns rows at ff_hot are the same deck run by hand, so they have no model figure, and their CPU
  is ngspice's own analysis time. Before the change the sign-off run gave 22 disagreements at tt and none at
  ss_cold at vin_fs = 0 with the 0.1 mV margin. The 0.2 ns window was run at ff_hot only, and tt and ss_cold
  were run with 0.4 ns.

ota1_alone noise set by its frequency grid
  The bench held the OTA inputs and the CMFB node through 1 MOhm and 1 MH, and the chokes resonated with the
  18 pF on each input near 37 Hz with a Q of about 240. On the 10 Hz grid the figure was 4.74 uV at ff_hot, and
  on a 5 Hz grid 3.69 uV, because the power-law integration between points spread the narrow peak differently.
  The chokes are now 1e12 H, as in the macro benches, which puts the resonance at 0.04 Hz. The figure is then
  3.353 uV at ff_hot on 10, 5 and 1 Hz grids alike. The deck integrates on both the 10 Hz and the 5 Hz grid and
  exits with an error when they differ by more than 1 %.

Stability of the CMFB reference loop shown by a bias step
  The reference amplifier (xa1 to xa9, xcbl and xcbh) reaches cmc only through the phase-1 switches, so the
  phase-2 loop benches hold it open. We read its stability from a transient of the running macro
  (benches/cmfb_ref_step.sp, ``make cmfb-ref-step``) rather than from an averaged loop gain. The switched
  capacitors couple four nodes (vcmo and vref in phase 1, the output and cms in phase 2), so their averaged
  equivalent is no two-terminal 1/(f C) resistor. Its honest form needs controlled sources inside ota1, and the
  loop crosses over within a decade of the 2 MHz clock, where averaging no longer holds.
  A vcmo step does not excite the loop, because the SC network shifts the output common mode with vcmo by itself.
  The bench instead adds 1 uA into the ibias pin after 16 clocks. That changes the current that xm6 must take, cmc
  moves within a clock, and the output common mode stays off VCMO until vref has moved by as much. We count the
  loop as stable when the clock-averaged error returns to its level before the step with an overshoot of at most
  25 % and is within 10 % of its peak at least 4 clocks before the end of the record.
  The step's own clock also carries a fast kick of the opposite sign from the bias network and the first stage
  (-22 mV at tt, -37 and -11 mV in the first two clocks at ss_cold, -11 mV at ff_hot). tools/cmfb_ref_post.py takes
  the largest deviation as the peak, so at tt and ss_cold it took that kick and printed 97 % and 91 % overshoot,
  which does not describe the loop. Read by hand from the same record after the kick (ota1 extracted, run noise,
  build/noise/cmfb_ref_step):

  ========  =========  =====================  ==========================  ===========
  Corner    Peak       Undershoot after it    Settling to 10 % of peak    vref moved
  ========  =========  =====================  ==========================  ===========
  tt        21.2 mV    -2.4 mV (11 %)         7 clocks (3.5 us)           +11.7 mV
  ss_cold   33.8 mV    -0.8 mV (2 %)          5 clocks (2.5 us)           +10.7 mV
  ff_hot    21.1 mV    -4.2 mV (20 %)         7 clocks (3.5 us)           +12.7 mV
  ========  =========  =====================  ==========================  ===========

  By that reading the loop is stable at the three corners, least damped at ff_hot. The post now takes the peak on
  the side to which vref moved, because the reference amplifier integrates the error into vref, and gives the
  figures above from the same records. ``make cmfb-ref-step`` on d77462f, with the reset and the tail capacitors
  (doc/records/cmfb_ref_step.txt), gave peaks of 20.5, 32.8 and 20.5 mV, overshoots of 10.4, 2.9 and 19.6 % and
  settling in 7, 5 and 6 clocks at tt, ss_cold and ff_hot, so the loop is stable at the three corners.

OTA inputs dragged below ground from a rail start
  From rail = 1 the falling outputs carried x1p and x1n to -0.17 to -0.61 V through Ci1, and the next phase 2 put
  2.31 V (tt) and 2.41 V (ff_hot_caphigh) across xs_tip and xs_tin. A power-on reset (cells/por.spice) now shorts
  Ci1 and Ci2 for 2 to 3 us after the supply comes up, so the inputs follow the outputs to their common mode.
  cmfb_start then gave 1.917 V at tt and 1.913 V at ff_hot_caphigh from rail = 1 (schematic blocks, ota1
  extracted, build/lead/e1_try3).

CMFB nodes dragged below ground from a rail start
  With Ci1 and Ci2 reset, the same fall carried each OTA's CMFB node through its sense capacitors, which start
  with the full rail across them. From rail = 1 cmc2 reached -0.37 V and cmc1 -0.30 V at ss_cold, and phase 2
  put 2.05 V across ota2's xs2b and xs2d for 234 ns. The reset now also ties cmc1 and cmc2 to both outputs of
  their OTA (xs_rcp and xs_rcn in sc1 and sc2). The sense capacitors stay discharged, and the CMFB devices,
  diode-connected for the reset, hold the outputs near their Vgs.

Reference-amplifier tails lifted by channel charge
  From rail = 0, with the supply up and every other node discharged, the outputs rose by 1 V in 3 ns while ota1's
  reference amplifier had no bias yet. Its tail nodes atailp and atailn carry about 3 fF, and the quasi-static
  channel charge of the 4/8 um pairs lifted them to 2.52 V at tt and 2.73 V at ff_hot, which put the same
  across the tail devices. A single device with its source on 3 fF and its gate ramped by 1 V in 3 ns reaches
  4.0 V in the kit model, 0.35 V with 100 fF and 0.12 V with 1 pF. Each tail node now has a 100 fF MIM
  capacitor to vss, which sets a pole far above the amplifier's unity gain.

  cmfb_start on commit 5a21eb4 (schematic blocks, ota1 extracted, build/lead/e1_r5 for rail = 0 and
  build/lead/e1_r6 for rail = 1):

  ===============  ==============  ==============  ===============  ===============
  Corner           stress, rail 0  stress, rail 1  cm_error, worst  input cm, worst
  ===============  ==============  ==============  ===============  ===============
  tt               1.7939 V        1.8038 V        4.25 mV          3.02 mV
  ss_cold          1.7115 V        1.7096 V        3.31 mV          2.03 mV
  ff_hot           1.8516 V        1.8291 V        6.42 mV          6.04 mV
  ff_hot_caphigh   1.9066 V        1.8939 V        5.96 mV          4.05 mV
  ===============  ==============  ==============  ===============  ===============

  The worst device is then the boosted gate of xs_tip over the substrate at the first phase 2, the driver's own
  level. The bench's start state is its own, outputs at the rail and every other node discharged. The landed deck
  let the supply step under that state and so started the outputs at 1.96 V rather than at the rail (next note).

Supply step under uic lifted the start state
  With uic the supply node started at 0 and stepped to vdd at the first time point, and its coupling through the
  input pair's gate-to-well capacitance lifted the outputs from the rail to 1.96 V. The deck now gives v(vdd) in
  its .ic. KLU refuses an .ic on the source node itself (supply), so only vdd is given. With Ci1 and Ci2 reset
  and the old supply step, rail = 1 still gave 1.978 V across xs_rsn and the output devices at ff_hot, at the
  first time point, from that lift alone (the run folders of build/lead/e1_v rerun by hand without v(vdd) in
  the .ic, and not kept).

Power-on reset ramp device out of the model bins
  A 30 um long PMOS found no model, because the kit bins pfet_01v8_lvt only up to 20 um. Two 20 um devices in series
  left a floating middle node that the uic start drove to -61 V, so one 20 um device charges the timing capacitor.

Looser transient tolerance moved the held boost gate
  trtol = 14 in ota1_offset's settling transient cut its CPU at ss_cold from 35.7 to 22.1 s (sample 1) and from
  32.0 to 25.2 s (sample 2). Every offset, residual and range figure stayed the same to 0.1 uV, but the settled g2
  level moved from 1.84932 to 1.85340 V and from 1.84827 to 1.86541 V. The boost driver's waveform was then no
  longer resolved, so the change was taken back. ota1_offset keeps its tolerances and its extracted netlist.

A stash raced a bench run
  A before run was started from the worktree with the changes stashed, and signoff started the bench script after
  they were restored, so the run used the new code. Before runs are now made from an export of the last commit.

SNDR noise counted from 122 Hz
  The Blackman-Harris window spreads DC into bins 1 to 3, so the noise sum started at bin 4, 122 Hz in a record of
  65,536 clocks, against the band's 10 Hz. tools/spectrum.py now takes the record's mean off before the window,
  and a coherent tone has no mean, so no DC is left to leak, and noise is counted from bin 1. In the model_sndr
  run at tt on 5a21eb4 (build/lead/e5_tt) the same bits gave 83.30 dB counted from bin 4 and 83.11 dB from
  bin 1, with bins 1 to 3 holding 4.2 % of the noise. Bin 1 reaches down to about 15 Hz. If its power of
  1.92e-11 FS^2 rises as 1/f below it, 10 to 15 Hz holds about 0.7e-11, 1.1 % of the in-band noise (0.05 dB),
  and that part is left out.

Trim step spread 1.6x across process
  The half units (w = 0.42 um) took their gate from ibp, the diode of the wide tail mirror, and the narrow
  devices moved against the tail across process. On the schematic at the nominal sample the step was 0.557 mV at
  ss_cold and 0.871 mV at ff_hot (ota1_offset, no mismatch, build/trim/base_sch_*), so the residual at ff_hot sat
  near half of the coarse step. The half units now mirror a diode bank of their own geometry (19 devices), fed
  with 1.25 uA from two tail fingers through a 4:1 NMOS divider. The same nominal runs then gave 0.594 mV at
  ss_cold and 0.707 mV at ff_hot (build/trim/a1_sch_*).

  Attempts, ota1_offset on 40 samples, ota1 extracted (the step is the offset change from code -15 to +15,
  divided by 30):

  =======  ===========================================  =======  =================  =================  =================  ==============  ======================
  Attempt  Change                                       Corner   Worst residual     Worst range        Untrimmed          Step (mV)       Run folder
  =======  ===========================================  =======  =================  =================  =================  ==============  ======================
  landed   half units on ibp                            ff_hot   0.4424 mV (s. 18)                     1.8727 mV                          sign-off run, 3123d1c
  landed   half units on ibp                            ss_cold                     7.8259 mV (s. 13)
  1        bank and divider, half units w 0.42, l 3.75  ff_hot   0.4572 mV (s. 32)  9.7789 mV (s. 37)  1.9414 mV (s. 34)  0.660 to 0.742  build/trim/a1_ff_hot
  2        as 1, half units and bank w 0.84, l 7.5      ff_hot   0.3467 mV (s. 8)   9.8638 mV (s. 27)  2.2311 mV (s. 18)  0.659 to 0.741  build/trim/a2_ff_hot
  2        as 2, merged with the reset and tail caps    ss_cold  0.2978 mV (s. 23)  8.3037 mV (s. 19)  2.1618 mV (s. 33)  0.560 to 0.657  build/trim/a2m_ss_cold
  2        as 2, merged with the reset and tail caps    tt       0.3275 mV (s. 23)  8.7882 mV (s. 19)  2.1403 mV (s. 33)  0.592 to 0.685  build/trim/a2m_tt
  2        as 2, merged with the reset and tail caps    ff_hot   0.3720 mV (s. 11)  9.7340 mV (s. 19)  2.1500 mV (s. 33)  0.655 to 0.746  build/trim/a2m_ff_hot
  =======  ===========================================  =======  =================  =================  =================  ==============  ======================

  Attempt 1 narrowed the step (0.660 to 0.742 mV at ff_hot) but sample 32 kept 0.4572 mV, because its step from
  code 1 to code 2 was 0.927 mV. Each bit's weight is set by one group of half units alone, so a single half
  unit's mismatch lands on the low bits. Attempt 2 quadruples the area of every half unit and of the bank, at the
  same W/L, which halves that mismatch, and the half units are folded into three rows (57,653 um2 against 50,278).

  After the merge with the power-on reset and the 100 fF reference-amplifier tail capacitors the layout is
  58,031 um2, and it passes DRC and LVS. The worst residual of the three corners is 0.3720 mV at ff_hot, under the
  0.40 mV aim, and the narrowest range is 8.3037 mV at ss_cold. The landed step was 0.536 to 0.568 mV at ss_cold,
  0.685 to 0.718 mV at tt and 0.852 to 0.887 mV at ff_hot (datasheet, Offset before and after trim), so the
  spread from ss_cold to ff_hot fell from 1.6x to 1.15x.

  Each drawn device draws its mismatch in netlist order, so every layout change gives each sample a new draw. The
  sample numbers therefore differ between the rows, and a change of the worst untrimmed offset (1.87 to 2.23 mV)
  can come from the draw as well as from the circuit.

  Other benches at tt on the merged attempt 2, against main's figures:

  ====================  ===================  ==================  ===========================
  Figure                Main                 Attempt 2, merged   Run folder
  ====================  ===================  ==================  ===========================
  int1_loop pm_deg      66.2 deg             68.36 deg           build/trim/a2m_int1_loop_tt
  int1_loop cm_pm_deg   81.27 deg            82.02 deg           build/trim/a2m_int1_loop_tt
  ota1_noise            3.139 uV rms         3.114 uV rms        build/trim/a2m_ota1_noise_tt
  ota1_alone            3.1595 uV rms        3.1334 uV rms       build/trim/a2m_ota1_alone_tt
  model_sndr            83.11 dB             83.07 dB            build/trim/a2m_model_sndr_tt
  ====================  ===================  ==================  ===========================

  The main figures for int1_loop's cm_pm_deg and ota1_noise come from the reduced-netlist runs under build/cpu,
  ota1_alone's from run noise, pm_deg from the sign-off run of 3123d1c, and model_sndr from the run on 5a21eb4
  with noise counted from bin 1 (SNDR noise counted from 122 Hz, above). ss_cold and ff_hot were not run for
  these benches, nor ``make trim-drift``.

Trim bench cases beyond the new range
  The trim_logic cases take their model parameters from a model_sndr run at tt. The half-unit bank lowered the
  step there from 0.705 to 0.634 mV, so the range fell from +/-10.58 to +/-9.51 mV, and the two 10.3 mV cases,
  written inside the range, now lie beyond it. The bench clips the expected code at 15 and widens its limit to
  the residual at that code, so they still pass (0.7915 mV residual, 0.9138 mV limit). We took the parameters from
  the tt run of the merged attempt 2 (build/trim/a2m_model_sndr_tt), kept both cases with a comment on why they are
  now beyond the range, and added cases at +/-9.3 mV for the full code inside it. All 18 cases pass
  (build/trim/a2m_trim_logic).
  Two tests of the engine on its first-order stand-in read the step from the same file but wrote their offsets
  for 0.705 mV (4.0 mV as 5.67 steps, -6.5 mV as 9.22 steps). At 0.634 mV those are 6.31 and 10.25 steps, so
  they failed. Their offsets are now those fractions of the file's step, and the checks are unchanged.

Planted Cs1 typo no longer applied
  The power-on reset added the ports cmc and rst to sc1, and the patch of the cs1_unit_width_typo fault still
  carried the old subcircuit line as context, so git apply refused it and the fault could not run. The patch now
  carries the new line. Its fault run was not repeated here.

Trim DAC open-loop symmetry restored
  In the open-loop case of tests/test_trim_dac.py the full codes moved the load current by -0.227 and +0.212 uA.
  With the half units on their own bank they move it by -0.1745 and +0.1748 uA, so the test is no longer an
  expected failure.

Records made on the previous drawing
  signoff sim extracts ota1 from build/layout/ota1.gds, which only ``make layout`` writes. Records started after the
  trim change was merged but before the layout was redrawn simulated the previous trim DAC, and trim-direction gave
  the old 10.576 mV range. Those runs were stopped or thrown away, and the records were made again after
  ``make layout``.

Supply ramp and overload do not reach the rail start
  ``make start-states`` on c72df3c (doc/records/start_states.txt) answers whether other starts reach the state that
  the reset covers. A 10 us supply ramp from 0 V holds the reset until 10.2 us at tt and 8.9 us at ff_hot_caphigh,
  and ends with the output common mode within 3.2 and 6.2 mV of 0.60 V, as cmfb_start does, with at most 1.868 V on
  a 1.8 V device. A 1.5 FS overload for 20 us saturates both integrators differentially (y2 up to 1.26 V apart),
  while the output common mode of each OTA stays within 0.41 to 0.65 V. So an overload never reaches the
  common-mode rail state, and the reset is not needed for it. The worst device sees 1.911 V at ff_hot_caphigh
  (xs_tip of sc2, drain to gate). After release the loop rings at a low frequency for 96 clocks at tt and 127 at
  ff_hot_caphigh before y2 stays inside the switch window. An earlier form of the bench averaged dout over time as a
  density, which it is not, and that figure was dropped.

Loop benches read before the reference amplifier settled
  The clean-clone CI run of c72df3c gave no int1_loop or ota1_noise figure at ss_cold, because the output common
  mode at the held point was 0.5897 V, 10.3 mV from 0.60 V, after 16 settling clocks. With the tail-fed trim bank
  the CMFB reference amplifier starts further from its settled level, and at ss_cold it is slowest. The benches now
  settle 24 clocks. int1_loop at ss_cold then gave 0.5946 V and pm_deg 67.82 (32 clocks: 0.5960 V, 67.88), int2_loop
  86.27 and 103.05 degrees and ota1_noise 3.023 uV, each run alone from a clone of main. The whole CI has not been
  run with 24 clocks.

First-stage common-mode loop of ota1 rang at ss_cold
  The clean-clone CI run of d2cef43 (8 cores, 33 min) gave no int1_cm_phase_margin at ss_cold: with 24 settling
  clocks the held point was accepted (0.5946 V), and the common-mode loop gain then led its start by 287 degrees
  before unity gain. The broken loop held a complex pole pair near 90 kHz in the right half plane, and its gain
  peaked at 107 there. The same pair was in the left half plane in the sign-off run of f51aa3c (peak 113 at
  89 kHz, a phase drop of about 120 degrees), so the loop read 101.86 degrees then: it was never well damped.
  Replaying the AC part of the bench with one change at a time to the extracted netlist found the cause in the
  first stage's own common-mode loop: the two PMOS resistors from xp and xn to mid (0.42/1, gate on vss) are tens
  of megohms at ss_cold, and with the 10 x 10 um feed-forward capacitors and the load gates on mid the local loop
  has a zero and a slow pole near 80 kHz. Larger feed-forward capacitors made the peak worse (157), smaller ones
  (7 x 7 and 5 x 5 um) left it. Resistors twice as wide removed it: int1_loop at ss_cold, run alone on the redrawn
  ota1 (build/cmloop_fix), gives pm_deg 69.03 and cm_pm_deg 87.57. In the AC replays the wider resistors lower the
  differential loop gain at 1 kHz from 909 to 745 at ss_cold, 708 to 543 at tt and 430 to 343 at ff_hot, and raise
  the differential margin by 1.2 to 2.7 degrees. Four times as wide also removed the peak but took the 1 kHz loop
  gain down to 240 at ff_hot, so twice was kept. ota1 passes its own DRC and LVS with them (58,134 um2).

modulator_dc step-control cuts tried again
  Half of the CPU of ``make test`` is the nine modulator_dc runs. The whole macro has about 820 transistors, 520
  of them in the eight boost drivers, and each run takes about 190,000 Newton iterations over 34,500 time points.
  About 77 of the 217 points of each clock fall in the 3 ns breakpoint window of the latch. Two changes were run on
  clones of 3dd4ecc at +0.5 FS, tt and ff_hot, against the unchanged bench in the same batch of eight runs:

  - no breakpoints and chgtol 1e-15, so that the latch's own charge limits the step: 43,082 points, 11,628
    rejected steps and 232,230 iterations at tt, against 34,503, 3,532 and 190,369, so more work, not less;
  - a window from 0.5 ns before to 1.2 ns after the rise of lclk, in place of 1 ns and 2 ns: 29,958 points and
    176,974 iterations at tt, 13 % and 7 % fewer, with no wrong decision, but the density moved by one late bit
    at both corners (0.0962 to 0.2404 % FS at tt, 0.2404 to 0.1442 at ff_hot).

  The bitstream follows the numerical error of the transient at this level, so any change of the step control
  moves a bit somewhere in the 128 counted clocks, and neither change was kept. The remaining lever is the device
  count of the boost driver.

Drawn ota2 lost second-stage current with split bias fingers
  The first cut of layout/ota2.tcl drew the 10 um bias and tail fingers of ota2 as 5 um halves, so the whole mirror
  row had the width of the second-stage loads. LVS passed, because it merges parallel devices, but the kit model
  gives a 5 um finger more current per micron than a 10 um one. The diode then set a lower gate drive, the loads
  carried less than in the schematic, and ota2_alone at tt found the output common mode at 0.53 V with the CMFB
  devices off. Every finger is now drawn at its schematic width (10 um bias and tail, 24 um input devices as single
  fingers), and the extracted operating point matches the schematic (cmc 0.540 V at tt in both).

ota2_alone settled in a second operating point
  On the extracted netlist at ss_cold, the operating point of ota2_alone put the outputs at -0.12 V and the CMFB
  hold source at 142 V, a solution that the linear servo allowed. Both servos are now B sources clamped inside
  the supply (0.2 to 0.9 V on the CMFB node, 0.2 to 0.4 V on the input), and every corner reaches 0.600 V of
  output common mode without a .nodeset.

Device cells replaced the top cell in a second layout script
  route.tcl returned to ota1 by name after drawing each device cell. Returning to the cell given by `cellname list
  self` made the last generated device the top cell of ota2.gds, because after getcell that command names the
  selected instance. The script now returns to `cellname list window`, and ota1.gds is unchanged apart from its
  time stamps.

Extraction took 11 degrees of ota2's phase margin
  ota2_alone gave pm_deg 85.35 at tt on the schematic and 74.58 on the first extracted layout. Dropping the
  extracted capacitors of one net at a time showed that the first-stage outputs (xp, xn) cost most of it, and
  their trunks ran beside each other and xn beside outp for the full height of the cell. The trunks are now
  ordered with bias, supply and common-mode nets between the signal nets (76.0), and the rows that touch xp and xn
  are drawn first, which halves their trunks (76.99 at tt, 80.42 at ss_cold, 74.41 at ff_hot). The rest is mostly
  capacitance from xp and xn to mid and vss (63 to 65 fF a side) at a high-impedance node.

Estimated wire loads of the boost driver failed LVS
  The driver's schematic carried nine ideal capacitors as wire estimates (6 fF on top, 4 fF on bottom and 1 to
  5 fF on the pump and gate-drive nodes), and netgen refuses ideal elements. They were taken out of
  cells/boost.spice, since the extracted layout now holds those loads. Until boostmod.toml gives boost its layout
  key, the macro benches simulate the driver's schematic without them, so their boosted highs read high. For
  scale, boost_alone on the schematic without the estimates gives 1.7097 V at ss_cold, and the macro's boost bench
  with them gave 1.6890 V on g1 (build/boost_helper/macro_ss_cold), although the two benches also differ in their
  clock drive.

Thin-oxide fingers at 0.15 um broke the row straps
  The kit's generator alternates the gate contacts of a multi-finger device between top and bottom when l is
  0.15 um, and it widens the pitch, so the gate risers of the row came within 0.02 um of the diffusion metal
  (met1.2). Those devices are drawn one finger to a strip. At 0.35 um and longer the generator keeps every contact
  on top and the row's pitch, so shared-diffusion strips stay.

Guard ring crossed a wider row
  The first thick-oxide NMOS ring took its left side from the first of its two rows, which was narrower than the
  second, so the ring's tap ran through a device. The ring now starts left of both rows. ota1 draws as before,
  because its rings enclose rows of equal width.

Thick-oxide wells too close
  Magic's full rules ask 2.0 um from a thick-oxide n-well to any other n-well (nwell.8), and the rings left
  1.8 um. The row after a thick-oxide ring now starts 2.9 um above the ring's tap, which leaves 2.2 um between
  the wells.

Drawn driver missed vboost_min at ss_cold_caplow
  The first drawn driver gave 1.5645 V at ss_cold_caplow and 1.6204 V at ss_cold (boost_alone, extracted,
  build/boost_helper/alone_ext), against 1.6600 V and 1.7097 V on the schematic. top had 18.7 fF to vss, most of
  it the junction of the two n-wells on top (99 um2 at 0.12 fF/um2), because a row draws its straps inside its
  well. The output PMOS and the precharge PMOS (xop, xct, xcg) are now in tight wells around their diffusion, with
  the tap in a column at the row end or in a ring whose bars are local interconnect only, so the row's metal1
  crosses them. The wells on top shrank to 32 um2, and the figures rose to 1.6282 V and 1.6783 V.

Gate drive of the clamp fell to the boosted level at ff_hot
  With the wells on top fixed, g fell by 140 mV during the phase at ff_hot (1.6249 V extracted, 1.8231 V on the
  schematic). pump_b, which lifts the gates of the clamp and precharge PMOS, rose only to 1.77 V while top
  reached 1.76 V, so both leaked top and g into vdd. The wells on pump_b and pump_max loaded it, and so did the
  trunks of the pump nets beside vdd. Both wells got tight rings, xon became four fingers of 2 um to shorten the
  output rows, the trunks moved to a 1.2 um pitch, and the nets that rise in the lift took the trunks nearest the
  rows, next to each other. ff_hot then gave 1.7304 V and ss_cold_caplow 1.6341 V (build/boost_helper/alone_ext4).
  pump_b still rises only about 90 mV above top at ff_hot, so g droops about 70 mV over the phase there. Moving the
  pull-downs of the gate nodes beside the pump wells gave 1.7506 V at ff_hot but 1.6317 V at ss_cold_caplow, and
  it was not kept.

Ballasts trimmed again for the drawn driver and ota2
  With the eight drivers and ota2 extracted, each boosted net carries the driver's own output wiring (4.4 fF to
  vss, vdd and the driver's static nodes; the 3.1 fF from g to top rises with g and is left out), and g1 and g2
  also carry ota2's drawn switch wiring (6.9 and 6.4 fF, half of it the coupling between g1 and g2). The first
  macro boost run with only the driver's wiring taken off the ballasts (build/int13/boost) gave 1.6096 V on g1 at
  ss_cold_caplow, 9.6 mV above the bound, with g1 and g2 about 35 mV below the other six nets. With ota2's wiring
  taken off g1 and g2 too (7.5 and 8.6 fF left), the macro boost bench (build/int13/boost2) gives:

  ==============  =============  =============  ==============
  Corner          vboost_min_v   vboost_max_v   stress_max_v
  ==============  =============  =============  ==============
  ss_cold         1.6806         1.7237         1.7242
  ss_cold_caplow  1.6252 (g1)    1.6692         1.6753
  ff_hot          1.7250         1.8169         1.8169
  ff_hot_caphigh  1.8151         1.8716         1.8716
  ==============  =============  =============  ==============

  g1 stays the lowest net at ss_cold_caplow, 21 mV below the others, because more of its load is real switch gate,
  which does not fall with the capacitor corner while Cb does. boost_alone carries g1's new ballast and ota2's
  wiring (38.7 fF in all) and gives 1.6422 V at ss_cold_caplow and 1.7013 V at ss_cold (build/signoff/boost).

Magic reports one CIF feedback on the drawn driver
  Writing build/layout/boost.gds, Magic reports "CIF error in cell boost, layer HVI: parent and child disagree on
  CIF". The HVI layer that the top cell derives over the thick-oxide rows differs from the one that a device cell
  derives where they overlap. signoff's DRC (the kit's KLayout deck and Magic's full rules) finds no error in the
  GDS and LVS matches, but the cause has not been traced, so it stays on the pending list.

ota1_offset took ten minutes a sample with the drawn drivers
  The first clean-clone CI with the drawn drivers ran each ota1_offset sample for about nine minutes, against 45 s
  before, close to the bench's ten-minute limit, and the run was stopped. A 1 us piece of its settling deck took
  190 s with 43 Newton iterations a time point, with or without mismatch; with the driver's schematic it took
  2.5 s. Dropping the driver's extracted capacitors one half at a time left a single one, Cw12 from bottom to g
  (1.5 aF), and the iterations stayed at about 30 a point at any value of it from 1.5 aF to 1.5 fF. Without KLU
  (ngspice's own sparse solver) the same piece took 4.1 s with 5.5 iterations a point, so KLU's kept pivot order
  is what failed in this circuit of two drivers, ota1 and its bias. ota1_offset now settles with the sparse solver
  (samples 1 and 2 at ss_cold and ff_hot: 46 to 52 CPU-s each). The whole-macro benches, which include all eight
  drivers, ran at their usual speed with KLU in the same CI run (modulator_dc and boost), and keep it.

Decimator words unknown for the rest of the reset test
  The first run of tb/sinc3_reset.sv left every bit of word unknown after the first reset. Its LFSR began to
  drive dout only with the first clock after rst_n rose, so the first falling edge took an unknown bit into
  integrator 1, and an integrator keeps every bit it has taken until the next reset. The test now drives dout from
  the start of each reset, and the decimator's datasheet section states that dout must be driven from the first
  falling edge after reset.

Icarus warned on the decimator's output mux
  Icarus printed "sorry: constant selects in always_* processes are not fully supported" for the case statement
  that picks the bits of comb3 for each ratio. The mux is now a continuous assignment, which Icarus and
  yosys/slang both take without a message.

Mean of the decimated words against a bound of noise alone
  The first bound on the mean of the settled words at a DC input held only the quantization of integrator 1 and
  the averaged noise, 0.0875 % FS at R = 512, and r512_minus_0p9 read 0.0866 % FS. The words matched the
  convolution exactly, so the error is the model's. A probe of the model at -0.9 FS put the bit mean
  0.086 % FS above the input, 0.062 % FS of it from the resonator (Cg/Cs1 times the -40 mV mean of integrator 2)
  and about 0.025 % FS from the leak of integrator 1. The bound now also allows Cg/Cs1 times the differential
  peak of integrator 2, 0.31 % FS.

Three ota1 changes for the SNDR stretch left the figure within its seed spread
  The stretch asks for 84 dB. With ota1's own noise taken out of the model (tt parameters of the clean-clone CI of
  1095865, three seeds of 2^18 clocks each) the model gives 84.2 dB, so ota1 alone could at most reach the stretch
  at tt. A .noise run of ota1 in its phase-2 network at tt put 46 % of the white output noise in the lower load
  devices, 37 % in the input pair and 11 % in the upper load devices. Three changes were drawn and extracted, and
  each was read with model_sndr (seed 20261) and with three seeds of 2^18 clocks:

  ==========================================  ===============  =========================  =========================
  Change                                      ota1 unity, tt   model_sndr tt / ss / ff     three seeds tt / ss / ff
  ==========================================  ===============  =========================  =========================
  none (1095865)                              9.13 MHz         83.47 / 83.21 / 82.26       83.14 / 83.69 / 82.69
  Cc doubled to 7.7 pF                        8.51 MHz         83.41 / - / 82.20           83.22 / - / 82.62
  tail 10 to 14 fingers, xm7 12 to 17         12.5 MHz         82.65 / 83.87 / 83.42       83.29 / 83.72 / 82.41
  both                                        12.6 MHz         83.25 / 84.29 / 82.53       83.18 / 83.85 / 82.59
  ==========================================  ===============  =========================  =========================

  The Miller capacitor returns to the load tap, so doubling it moved ota1's unity-gain frequency by only 7 %, and
  the sampled white noise (the density times the closed-loop noise bandwidth) hardly moved. A 40 % larger tail
  current lowered the white density by 27 % but raised the unity-gain frequency by 37 %, so the sampled noise
  stayed the same, at an estimated 38 uW more (the added fingers' currents at 1.8 V). No change moved the SNDR beyond the spread of the seeds (about 0.3 dB between
  three seeds), and none was kept. The single-seed figure of the sndr rows spans 82.76 to 83.78 dB over nine seeds
  at tt (2^16 clocks each, the same parameters).

The OTA gain sweep cost a minute a corner
  The first DC sweep of ota1 and ota2 in their phase-2 networks (10 mV steps, 241 points) raised model_sndr's
  block runs from 11.7 to 70 CPU-s at tt. The same deck ran in 1.3 s outside signoff. signoff's ngspice start-up
  file selects HSPICE compatibility, and in that mode ngspice solves every .dc point from scratch with gmin
  stepping (about 0.12 s a point for each OTA). Moving the sweep after the transient or raising itl2 changed
  nothing. The sweep now takes 50 mV steps (49 points), which moves the output limits by under 10 mV and k3 by
  under 1 % against the 10 mV sweep, and the block runs take 16 to 23 CPU-s a corner.

The one-term noise budget does not add up
  The first budget at tt gave kT/C 5.4e-11 V^2, OTA1 white 1.2e-11 V^2 and negative OTA1 flicker and OTA2 white
  terms, whose sum was half the all-on noise. The in-band quantization noise of one 65,536-point record moves by
  about 20 % with any small change to the loop, because the loop is chaotic and the draws of one term change the
  bit pattern. This is as large as the smaller terms, so a term under about 3e-11 V^2 is not resolved by one run
  against another. Each term now runs alone at ten times its amplitude, and its power is that run less the
  quantization run, divided by 100. At that level a term still adds linearly and stays far below the signal,
  while the quantization spread shrinks to a hundredth of it. model_sndr at 9ac3c23 gave every term positive. At
  tt kT/C reads 5.89e-11 against 6.33e-11 V^2 from its equation and OTA1 white 2.67e-11 against 2.62e-11 V^2.
  OTA1 flicker reads 3.8e-12 against 6.7e-12 V^2, which has not been traced. The sum is 80 to 89 % of the one
  all-on record, whose own spread is about 1 dB over seeds.

Stream bench lost the last word of each bitstream
  The first tb/sinc3_stream.sv stopped at the falling edge of the last bit and assumed that a word holds the bits
  up to its own strobe. The decimator strobes a word three falling edges after its last bit, so the test against
  the direct convolution found 9 words where 10 were due, each shifted by two bits. The bench now clocks three
  more edges with the last bit held, and tools/decimate.py checks the word count exactly against that latency.

Summing nodes dragged below ground from a rail with the supply up
  cmfb_start started only at a supply step, where the power-on reset holds both integrators while the outputs
  come off the rail. Started instead from the outputs at vdd with the supply up and the reset ended (operating
  point solved with the outputs and the reset's timing node held), the falling outputs carried x2p and x2n to
  -0.23 V and x1p to -0.09 V through the integrating capacitors, and phase 2 then put 2.0704 V across the drain and
  gate of sc2's top-plate switch at ff_hot_caphigh. The common modes still recovered, to 5.6 mV of 0.60 V after
  40 clocks. A clock restarted from the DC operating point with clk low reads 2.0422 V the same way (a deck of the
  same content as clock_restart), because with the clock stopped the outputs rest near the rail. From 0 V the
  rising outputs lift the summing nodes instead, which stresses nothing (1.8708 V).

  The power-on reset now also restarts when the common mode of either OTA's outputs rises above 0.85 to 0.89 V.
  The rail start with the supply up then reads 1.8707 V from vdd (rst rises about 10 ns in, x2p stays above
  0.15 V) and the clock restart 1.8723 V. The first design of the trip was kept. It also acts at a supply step
  and from 0 V wherever the outputs overshoot, which lengthens the reset there and moved the output common-mode
  error of the step start at ff_hot from 4.35 to 5.83 mV.

Trip pair's tail lifted to 3.2 V by a fast supply step
  The first clean-clone CI with the common-mode trip failed device_stress at every corner: 3.1966 V at tt across
  the drain and source of xw1t, the trip pair's tail device in the power-on reset. The boost bench ramps the supply
  in 200 ns, and the tail device's gate (0.42 by 20 um, about 70 fF) rises with vdd while its drain, the tail
  node, holds only a few fF and no other path. Its channel charge then drove the node to 3.2 V, as with the
  tails of ota1's reference amplifier. The 10 us ramp of make start-states and the benches that start with vdd
  already up did not show it. Each tail node now has 200 fF of MIM to vss, and the boost bench reads 1.8717 V
  again at ff_hot_caphigh, with the tail nodes under 0.23 V at every corner.

Loop benches settled under a held reset at ss_cold
  With the common-mode trip in, the clean-clone CI of 40eef63 gave int1_loop's common-mode margin at ss_cold as
  81.59 deg against 87.48 in that of f215038. The loop and noise benches solve their first operating point with
  the OTA inputs and CMFB nodes forced but the outputs free, and at ss_cold the outputs of integrator 1 came to
  rest at 0.846 V, on the trip, with rst at 1.07 V. The reset then held both integrators through the first clocks
  of the 24-clock settle. The benches now also start the outputs at 0.60 V, as modulator_dc does, and gave 84.86
  deg there (int1_pm 69.07 deg, ota1 noise 3.413 uV rms at ff_hot). The spread of 81.6 to 87.5 deg between these
  starts shows that the common-mode margin of integrator 1 at ss_cold still depends on the start by several
  degrees after 24 clocks (pending list).
