Design review
=============

The plan was reviewed twice before circuit work, by readers who had no part in it and were given only the
requirements and the plan. Each row below is a failing case that the review showed, with the fix taken into the
design and the test or run that now covers it. R1 to R9 come from the first round, C1 and C2 from the second,
and D1 to D8 from a review of the first transistor-level runs. E and F rows come from later reviews and from
drawing the blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A passive SC CMFB acting on the first-stage loads closes a positive common-mode loop through two inversions, so
       both OTAs latch at a rail.
     - high
     - The CMFB control node drives NMOS devices beside the second-stage common-source devices, so a higher control
       voltage lowers the outputs. The first stage sets its own common mode with a local loop.
     - ``cmfb_startup`` from both rails, ``int1_cm_phase_margin`` and ``int2_cm_phase_margin`` (Tian's method at the
       CMFB node), ``make cm-kick`` (10 mV kick at tt, recorded in doc/records).
   * - R2
     - The boost rows were judged only where the cap corner helps the boosted level.
     - high
     - k is set to 0.457 on a fixed gate load of 32 unit-switch gates on every boosted net. The boost rows run at
       ss_cold_caplow and ff_hot_caphigh as well.
     - ``vboost_min``, ``vboost_max`` and ``device_stress`` at all five corners.
   * - R3
     - Unused trim units went to a dump node, so the first-stage common mode moved with the code.
     - high
     - Common-mode-neutral DAC. Each unit is two half units, one to each load when its bit is clear and both to the
       chosen side when it is set.
     - ``ota1_offset`` exits with an error when the output common mode at any visited code is more than 10 mV from
       0.60 V; ``tests/test_trim_dac.py`` (summed load current at codes +15 and -15 within 1 % of code 0);
       ``make trim-start`` (cmfb_start at code +15, recorded).
   * - R4
     - At DC no node is above VDD, so an .op bench saw the refp DAC switch off and part of integrator 1 floating.
     - medium
     - Every .op-based bench settles the macro in a transient of its own, then solves a deck without the eight boost
       drivers, in which a source drives each boosted net at its mean over the middle of the last phase 2.
     - ``int1_loop``, ``int2_loop``, ``ota1_noise`` and ``ota1_offset`` print every held gate and exit with an error
       beyond 20 mV.
   * - R5
     - A 1 TOhm hold loses to gmin, so the CMFB node and the OTA inputs drift in .op.
     - medium
     - Each held node has a source behind 1 MOhm (1 kOhm for ota1's CMFB reference vref) and a 1e12 H choke, which
       keeps the hold out of .ac and .noise. One input of each OTA is servoed to the settled output difference and
       each CMFB node to the settled output common mode, and the other input is held at its mean over the last
       phase 2.
     - The same benches print every held node with its hold source and settled mean, and exit with an error if a held
       node is more than 0.1 mV from its source or the output common mode more than 10 mV from 0.60 V.
   * - R6
     - With the first coefficients integrator 2 left the switch window inside the input range.
     - medium
     - a1 = b1 = 1/8, a2 = 1/6, b2 = 1/24, and a stated stable input range of +/-0.9 FS.
     - ``make swing`` runs modulator_dc at +/-0.9 FS and records the integrator peaks per side in doc/records;
       modulator_dc prints the peaks at every run.
   * - R7
     - The SNDR budget left out the sampled white noise of OTA1 and the low-cap corner.
     - medium
     - Both terms budgeted and a resonator added for 4 dB more SQNR.
     - ``model_sndr`` at tt, ss_cold and ff_hot, with the folded term drawn from ota1's white density over its
       closed-loop noise bandwidth at that corner (82.36, 83.55 and 82.11 dB in the clean-clone CI of f215038).
       model_sndr prints the in-band power of each term, kT/C 7.86e-11 and OTA1 white 3.08e-11 V^2 at ff_hot in
       that run. tests/test_model.py checks each noise path of the model against its expected in-band power
       within 20 %.
   * - R8
     - The trim step grows with absolute temperature, so a code fused at 27 C leaves more residual at 0 C and 70 C.
     - medium
     - Production trims at 27 C and the datasheet states the residual at both ends.
     - ``make trim-drift`` (recorded in doc/records): the code is chosen at tt on the worst of 20 mismatch samples
       and held at 0 C and 70 C through ota1_offset's fused_code parameter. The datasheet states the result.
   * - R9
     - The boost bench ran with test fixed, so one of the two phase-1-delayed drivers was never judged.
     - medium
     - The boost bench asserts test for its last 4 clocks and takes each driver's high from its active clocks.
     - ``boost``: the post prints the boosted edges of every driver and fails when one has none.
   * - C1
     - Nothing returned the input common mode of OTA2, nor of OTA1 in test mode, because the shorted bottom plates
       floated.
     - high
     - The Cs2a bottom plates return to VCMO in phase 2, the Cs2b bottom plates sit at VMID in phase 1, and the
       test-mode short drives the Cs1 bottom plates to VMID, a new 0.50 V output of cmref. Each top plate is reset to
       VCMI, so every sampling capacitor pulls the OTA input common mode back towards VCMI.
     - Own row ``input_cm_startup``: cmfb_start prints the worst input common-mode error of either OTA from VCMI,
       starting from discharged capacitors with the outputs at either rail. The first macro run left the inputs near
       -0.35 V; they now return to within 18 mV at tt and 9 mV at ff_hot, but 45 mV at ss_cold misses the 30 mV
       bound and is on the pending list.
   * - C2
     - The polarity of trim[4] was undefined, so the engine and the OTA could disagree and fuse the wrong side.
     - high
     - trim[4] = 1 lowers the count of ones. In ota1 it acts as if magnitude times the step were subtracted from
       (inp - inn), and ota1_offset searches with that reading.
     - ``tests/test_ota1_offset.py`` (search on a known offset law); ``make trim-direction`` (the whole macro in
       test mode at tt, codes 0, +15 and -15, with ota1_offset at tt, recorded in doc/records). Code -15 gives a
       weighted density of -0.0216 (charge-balance reading -0.0217), against -0.0212 from the 10.58 mV range that
       ota1_offset measures.
   * - D1
     - Test-mode runs and a 5 mV source at ota1's input moved the density against the documented trim polarity and
       by the wrong amount.
     - high
     - The circuit was right. The start state was not: with only the OTA inputs forced in the initial operating
       point, any offset drove y1 to a rail, and working that charge off biased the 128-clock count. modulator_dc
       now starts both integrators at zero state and prints a density corrected by integrator 1's change over the
       counted clocks. trim[4] = 1 lowers the count of ones.
     - ``make trim-direction`` (recorded); ``tests/test_charge_balance.py``.
   * - D2
     - ota1's output common mode sat 11 to 15 mV off at ss_cold and in half the mismatch samples, so those samples
       and the ss_cold loop and noise rows were never measured.
     - high
     - The replica slice was the cause (11.0 mV of 13.2 mV). The CMFB reference amplifier now senses outp and
       outn against VCMO, each through its own pair and tail, with devices large enough for about 2 mV of offset.
     - ``ota1_offset`` at ss_cold and ff_hot, 20 samples each, all measured; the 10 mV check is unchanged.
   * - D3
     - ota1's common mode crept through every phase, because the CMFB node carried 0.65 pF of gates against
       0.4 pF of sense capacitance.
     - medium
     - One smaller CMFB device a side (w = 13.5 um, drawn as two halves) and a switched capacitor equal to the sense
       capacitor. xm6 then took half of
       xm7's current, which speeds the recovery from the slewing kick at the start of phase 2, and the first-stage
       divider was shortened so that mid follows faster. Partly met: the worst clock still moves 1.40 mV at
       ss_cold, and the differential output keeps a 0.3 mV tail in phase 2, both from the slow mid node.
     - modulator_dc prints ``y1_cm_settle_mv`` and ``y1_diff_settle_mv`` with the worst clock, every run.
   * - D4
     - ota1_noise was 19.5 uV at ff_hot.
     - medium
     - The first-stage loads gave 87 % of it. They grew in area at the same W/L and the pair doubled in width.
       The benches' operating point also railed the outputs, which is repaired (see the design notes).
     - ``ota1_noise`` prints its ten largest contributors; ``ota1_alone`` on the extracted layout.
   * - D5
     - int2_loop at tt does not converge, because a 10 Ohm hold fights each boost driver's output stage.
     - medium
     - The settling transient runs in a deck of its own. The linearised deck leaves the eight drivers out, drives
       each boosted net from a source at its settled level, servos one input of each OTA and starts from a
       .nodeset of every node's settled state. The same deck structure serves ``ota1_noise`` and ``ota1_offset``.
     - ``int2_loop``, ``int1_loop``, ``ota1_noise`` and ``ota1_offset`` at every corner in CI.
   * - D6
     - input_cm_startup was 45 mV at ss_cold.
     - medium
     - Re-measured after D2 and D3 with no other change: 19.4 mV, and 17.0 mV with vref powering up at mid-supply.
     - Own row ``input_cm_startup``.
   * - D7
     - The swing record gave only instantaneous peaks, spikes included.
     - low
     - modulator_dc prints the lowest and highest level of each integrator output at the end of each phase.
     - ``make swing`` (recorded).
   * - D8
     - vboost_min and vboost_max were met by 5 and 10 mV only, because the MOS dummies on the boosted nets did not
       follow the MIM corner.
     - low
     - The dummies are MIM capacitors of the same lift charge, at no pump energy. With the drawn ota1 the margins are 17 and 19 mV.
     - ``vboost_min``, ``vboost_max`` and ``device_stress`` at all five corners.

A later review read the landed netlists, benches and model against each other, with review runs that saved every
node of cmfb_start. E1 to E5 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - From rail = 1 the falling outputs drag the OTA inputs through Ci1 to -0.61 V, and the next phase 2 puts 2.31
       to 2.41 V across the sc1 switch from t1 to x1.
     - high
     - A power-on reset (cells/por.spice) shorts Ci1 and Ci2 and ties each CMFB node to its OTA's outputs for 2 to
       3 us after the supply comes up. ota1's reference-amplifier tails carry 100 fF each. The bench starts with
       the supply node at vdd, so the outputs start at the rail.
     - Locked row ``device_stress_startup`` at tt, ss_cold, ff_hot and ff_hot_caphigh from both rails (1.9066 V
       worst, ff_hot_caphigh rail = 0, build/lead/e1_r5 and e1_r6 on 5a21eb4); ``make start-states`` for a supply
       ramp and an overload (recorded).
   * - E2
     - ota1_alone's noise depended on its frequency grid, because the 1 MH hold chokes resonated in band.
     - medium
     - 1e12 H chokes, and the deck integrates on two grids and fails if they differ by more than 1 %.
     - ``ota1_noise_extracted`` (3.3532 uV at ff_hot); doc/records/ota1_alone_grid.txt.
   * - E3
     - No bench showed the stability of ota1's CMFB reference loop, which the phase-2 loop benches hold open.
     - medium
     - A 1 uA step into ibias in the running macro, read as the clock-averaged output common-mode error. The loop
       counts as stable with at most 25 % overshoot, settled before the end of the record.
     - ``make cmfb-ref-step`` at tt, ss_cold and ff_hot (doc/records/cmfb_ref_step.txt).
   * - E4
     - R4, R5 and D3 described holds and sizes that the code no longer had.
     - low
     - The rows and the design notes now say what the code does.
     - Reading of R4, R5, D3 against the benches and ota1.spice.
   * - E5
     - The SNDR noise sum started at bin 4 (122 Hz), not at the band's 10 Hz.
     - low
     - The record's mean is taken off before the window, and noise is counted from bin 1 (30.5 Hz). The part
       from 10 to about 15 Hz is left out, at most about 1 % of the in-band noise (0.05 dB) by the power of bin 1.
     - ``model_sndr``; tests/test_spectrum.py (a tone in bins 1 to 7 counts as noise).
   * - E6
     - The first CI with 24 settling clocks in the loop benches found the broken common-mode loop of ota1 with
       right-half-plane poles at ss_cold: the first stage's own common-mode loop rang near 90 kHz.
     - medium
     - The common-mode resistors from xp and xn to mid are twice as wide (0.84/1).
     - ``int1_cm_phase_margin`` at ss_cold (87.57 deg in the clean-clone CI of fd55efc).

Drawing ota2 and the clock-boost driver changed the loads of the boosted nets and of ota2's first stage. F1 and F2
are what the extracted runs found.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the drivers extracted, each boosted net carried the driver's output wiring (4.4 fF) on top of its
       ballast, and g1 and g2 also ota2's switch wiring (6.9 and 6.4 fF). vboost_min fell to 1.6096 V at
       ss_cold_caplow, 9.6 mV above the bound.
     - high
     - Every ballast gives up the drawn wiring on its net (g1 and g2 down to 7.5 and 8.6 fF).
     - ``vboost_min``, ``vboost_max`` and ``device_stress`` at all five corners on the extracted drivers;
       ``vboost_min_extracted`` of signoff/boost.toml.
   * - F2
     - Extraction took 11 degrees of ota2's margin (85.35 to 74.58 at tt), most of it from the first-stage output
       trunks running beside each other and beside outp.
     - medium
     - Quiet trunks between the signal trunks, and the rows that touch xp and xn drawn first.
     - ``int2_phase_margin_extracted`` of signoff/ota2.toml and ``int2_phase_margin`` on the extracted ota2.
   * - F3
     - The review's note on the stretch held that a noiseless OTA1 would leave about 85 dB. The model with the
       netlist's ratios and the measured gains reads quantization at 5.4e-11 V^2 in one record (the review's ideal
       loop, 3.7e-11 V^2), and kT/C at ff_hot (70 C, Cs1 low) at 7.9e-11 V^2, so the two take 1.33e-10 of the
       1.25e-10 V^2 that 84 dB allows at ff_hot.
     - low
     - No fix in ota1 reaches the stretch at ff_hot. Three ota1 changes were drawn and run, and none was kept
       (design notes). The stretch stays printed and pending.
     - The noise budget of ``model_sndr`` at every corner (clean-clone CI of f215038) and the pending row
       sndr_stretch.
   * - F4
     - From vdd with the supply up and the reset ended, sc2's top-plate switch saw 2.07 V at ff_hot_caphigh.
     - medium
     - The reset also restarts above about 0.87 V of output common mode.
     - ``device_stress_startup``, both starts; ``clock_restart``.
