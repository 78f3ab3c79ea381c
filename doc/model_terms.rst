Model: OTA gain curve, output limits and noise budget
=====================================================

Gain curve and output limits
----------------------------

Each OTA of the model now has a large-signal gain that falls with its differential output y,

    A(y) = a0 (1 - k2 y - k3 y^2),

and each integrator output stops at a low and a high limit. The OTA holds y with an input error of -y/A(y), so
the charge balance of integrator i in phase 2 becomes

    y(n) (1 + 1/(A(y(n)) beta)) = y(n-1) (1 + (Ci + Cp)/(A(y(n-1)) Ci)) + charge/Ci.

A(y(n-1)) is known at the start of a clock. A(y(n)) is taken at the level that a balance with A(y(n-1)) predicts,
which leaves an error of order 1/A^2 (about 1e-11 V at the OTA1 input at the first integrator's peak). After settling, each output is
clipped to its limits. Charge beyond a limit is lost, as in the usual clipping model of an integrator. At -6 dBFS
the outputs stay below a fifth of their limits, so the limits only act in overload.

With k2 = k3 = 0 and far limits the model gives exactly the bits of the model before this change. We checked this
with the before runs' parameters at tt, ss_cold and ff_hot (identical tone.bits over 66,560 clocks) and in
tests/test_model.py, which retypes both the old and the new difference equations.

Measurement
~~~~~~~~~~~

tools/block_params.py sweeps each OTA in its phase-2 network (the ota1 and ota2 decks it already builds, with
their holds) in one .dc at the end of the deck. The offset servo is closed, so the OTA's differential input is the
series source less the differential output, and the source runs from -1.2 V to +1.2 V in 50 mV steps.

- k2 and k3 are a least-squares fit of 1 - A/a0 over differential outputs of 0.02 V to 0.4 V either way, where A = y/(vin - vin(0)) so that
  the offset drops out. a0 is the existing a0 from the .ac run. The fit span is twice the first integrator's
  differential peak at -6 dBFS.
- A limit is the output at which the incremental gain dy/dvin falls under a0/10, interpolated on the logarithm of
  the gain between sweep points.
- The worst relative error of the fitted gain over the fit span is printed with k3.

The step is coarse because ngspice solves every .dc point from scratch under signoff's HSPICE compatibility mode.
Against a 10 mV sweep at tt, the 50 mV step moves each limit by under 10 mV and k3 by under 1 %.

Parameters
~~~~~~~~~~

Each figure below comes from the model with block parameters from the extracted drawn blocks (ota1, ota2 and the
boost driver extracted, capacitance only, the other blocks schematic). The runs are ``signoff sim
signoff/boostmod.toml model_sndr --corner C --out build/model/C`` on branch model-gain at commit af923e9.

============  ===========  ===========  ===========
Parameter     tt           ss_cold      ff_hot
============  ===========  ===========  ===========
a0_1 (V/V)    679.7        917.4        462.1
k2_1 (1/V)    -5.20e-4     -6.4e-7      -2.95e-3
k3_1 (1/V^2)  0.1864       0.2495       0.1573
fit error 1   0.042 %      0.110 %      0.044 %
limit1 (V)    +0.938       +0.863       +0.950
              -0.938       -0.863       -0.948
a0_2 (V/V)    1283.0       1434.8       969.0
k2_2 (1/V)    -2.60e-4     +6.8e-5      -1.03e-3
k3_2 (1/V^2)  0.2183       0.3088       0.1772
fit error 2   0.100 %      0.206 %      0.063 %
limit2 (V)    +0.966       +0.867       +0.999
              -0.966       -0.867       -0.999
============  ===========  ===========  ===========

The even terms are small, because both OTAs are symmetric and the offsets are tens of nV. The gain at the first
integrator's peak (0.17 V differential) is 0.5 % below a0 at tt.

SNDR and harmonics
------------------

model_sndr prints HD2 and HD3 of the -6 dBFS tone beside the SNDR, each as the power in the seven window bins of
the harmonic against the tone. The before runs are the same command on a clean copy of commit 64485b3. Their HD2
and HD3 were read afterwards from their tone.bits with the new spectrum code.

=========  =============  ============  ===========  ============  ==========  ==========
Corner     SNDR before    SNDR after    HD2 before   HD2 after     HD3 before  HD3 after
=========  =============  ============  ===========  ============  ==========  ==========
tt         83.47 dB       82.36 dB      -101.9 dBc   -100.5 dBc    -99.8 dBc   -97.8 dBc
ss_cold    83.21 dB       83.55 dB      -102.0 dBc   -99.6 dBc     -99.0 dBc   -99.5 dBc
ff_hot     82.26 dB       82.11 dB      -98.8 dBc    -98.5 dBc     -98.4 dBc   -98.5 dBc
=========  =============  ============  ===========  ============  ==========  ==========

Every harmonic sits within 2 dB of the band's average noise in seven bins (-97.6 to -99.1 dBc in the after runs),
so HD2 and HD3 are below about -98 dBc at every corner and the figures above are an upper bound. The sndr row (at
least 80 dB) is met at every corner.

The SNDR of one seed moves by up to 1.1 dB with the new terms, which is inside the seed spread of the model. Over
seeds 1 to 8 with each run's exact parameters (the model outside signoff, same record), the means are:

=========  ==================  ==================
Corner     before              after
=========  ==================  ==================
tt         83.42 dB (sd 0.37)  83.32 dB (sd 0.82)
ss_cold    83.87 dB (sd 0.57)  83.87 dB (sd 0.50)
ff_hot     82.63 dB (sd 0.42)  82.84 dB (sd 0.50)
=========  ==================  ==================

So the gain curve and the limits leave the SNDR where it was, within 0.2 dB. modulator_dc at tt and vin_fs = 0.5
(``signoff sim signoff/boostmod.toml modulator_dc --corner tt --at vin_fs=0.5 --out build/model/dc``, commit
af923e9, drawn blocks extracted) gives model_error_pct = 0.1923 % FS, the same as before, against at most 0.5 %.

The Cs1 unit-width fault still fails sndr with the new model: 67.42 dB at tt (patched copy of the worktree,
same command).

Noise budget
------------

Every noise term of the model can be left out with a plusarg (+no_ktc, +no_ota1_white, +no_ota1_flicker,
+no_ota2_white), and all are on by default. A term left out is still drawn, so the other terms see the same draws
and a run with every term on is unchanged. model_sndr runs the tone five more times with seed 20261: once with
every term off (quantization) and once with each term on alone. Each term is the in-band power of its run less the
quantization run, referred to the differential input. The -6 dBFS signal is 0.0314 V^2 there.

The hand estimate is 4kT(Cs1 + Cg)/(Cs1^2 OSR) for kT/C, the sampled white density through pi/2 beta1 f_unity over
OSR for OTA1 white, and K ln(7812.5 Hz / 30.5 Hz) for OTA1 flicker, the last two scaled by ((Cs1 + Cg)/Cs1)^2.

=========================  =====================  =====================  =====================
Term (V^2 in band)         tt (estimate)          ss_cold (estimate)     ff_hot (estimate)
=========================  =====================  =====================  =====================
quantization (all off)     5.44e-11               4.58e-11               5.46e-11
kT/C                       5.40e-11 (6.33e-11)    4.32e-11 (5.08e-11)    7.01e-11 (8.29e-11)
OTA1 white                 1.24e-11 (2.62e-11)    1.86e-11 (2.48e-11)    3.43e-11 (3.01e-11)
OTA1 flicker               -1.21e-11 (6.7e-12)    4.2e-12 (6.4e-12)      -6.4e-12 (7.6e-12)
OTA2 white                 -1.59e-11              8.9e-12                -1.39e-11
sum of the above           9.28e-11               1.21e-10               1.39e-10
all on                     1.82e-10               1.39e-10               1.93e-10
=========================  =====================  =====================  =====================

The budget is from the same after runs. kT/C is the largest term at every corner, followed by OTA1's white noise.
The sum reaches 51 % of the all-on power at tt, 87 % at ss_cold and 72 % at ff_hot. The in-band quantization noise
of one record moves by about 20 % with any small change to the loop (tt against ss_cold with every term off), so a
term under about 3e-11 V^2 is not resolved by one run against another, and OTA1 flicker and OTA2 white come out
with either sign. The model before this change, run the same way with the before runs' parameters, gave kT/C
7.41e-11, 4.85e-11 and 1.28e-10 V^2 at tt, ss_cold and ff_hot, which shows the same spread.

Bench CPU
---------

The model itself costs 7 % more a run. With the tt parameters on one core, the median of four 66,560-clock runs
was 2.06 s before and 2.21 s after. In the model_sndr runs above, the block runs took 16.5 to 22.5 CPU-s a corner
against 7.8 to 11.7 s before, because of the two .dc sweeps. With the five budget runs, a model_sndr run takes 41
to 50 s of wall time against 18 to 21 s.
