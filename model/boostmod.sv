// Real-number model of the boostmod modulator, one clock a step.
`timescale 1ns/1ps

module boostmod_model (
    input  logic       clk,
    input  logic       test,
    input  logic [4:0] trim,
    output logic       dout
);

    // The noise densities are turned into per-clock variances at the design's own clock rate, so a bench must
    // run clk at 2 MHz for the noise to be right.
    localparam real CLOCK_HZ  = 2.0e6;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;
    localparam real MID_LEVEL = 0.6;              // integrator output common mode (V)
    localparam int  FLICKER_STAGES = 8;           // poles, three every two decades from 1 Hz
    localparam real FLICKER_LOW_HZ = 1.0;
    localparam real FLICKER_RATIO  = 4.64158883361278;
    localparam real FLICKER_REFERENCE_HZ = 1.0e3;

    real vin = 0.0;                               // differential input (V), set by the testbench

    // CIRCUIT PARAMETERS
    real temp_c, vref_v;
    real cs1_f, ci1_f, cg_f, cs2a_f, cs2b_f, ci2_f, cp1_f, cp2_f;
    real a0_1, a0_2, tau1_s, tau2_s, slew1_vps, slew2_vps, phase_s;
    real ota1_white_v2hz, ota1_flicker_v2, ota1_unity_hz, ota2_white_v2hz;
    real ota1_offset_v, trim_step_v, comparator_offset_v;
    real k2_1, k3_1, k2_2, k3_2;                  // gain curve, A(y) = a0 (1 - k2 y - k3 y^2)
    real limit1_high_v, limit1_low_v, limit2_high_v, limit2_low_v;
    longint unsigned seed;

    // NOISE TERMS
    // Amplitude factors, 1 unless a plusarg sets them. A term at 0 is still drawn, so the others see the same draws.
    real ktc_scale = 1.0, ota1_white_scale = 1.0, ota1_flicker_scale = 1.0, ota2_white_scale = 1.0;

    // LOOP STATE
    real y1 = 0.0, y2 = 0.0;                      // differential integrator outputs after phase 2 (V)
    real error1_last = 0.0, error2_last = 0.0;    // OTA input error of the last phase 2 (V)
    real y1_high = 0.0, y1_low = 0.0, y2_high = 0.0, y2_low = 0.0;
    longint unsigned clocks = 0;

    // DERIVED COEFFICIENTS
    real beta1, beta2, decay1, decay2;
    real held1, held2;                            // (Ci + Cp) / Ci
    real ktc1, ktc2;                              // rms kT/C charge a clock over the integrating capacitor (V)
    real ota1_sigma, ota2_sigma;                  // rms sampled OTA white noise a clock (V)
    real flicker_scale, flicker_direct;
    real flicker_pole [FLICKER_STAGES];
    real flicker_weight [FLICKER_STAGES];
    // The branches run unrolled on scalars, because a loop over arrays costs four times as much in Icarus.
    real pole0, pole1, pole2, pole3, pole4, pole5, pole6, pole7;
    real weight0, weight1, weight2, weight3, weight4, weight5, weight6, weight7;
    real branch0 = 0.0, branch1 = 0.0, branch2 = 0.0, branch3 = 0.0;
    real branch4 = 0.0, branch5 = 0.0, branch6 = 0.0, branch7 = 0.0;

    // NOISE GENERATOR
    // A 64-bit linear congruential generator (Knuth's MMIX constants) of which the top 53 bits are used, with
    // Box-Muller pairs. It is written out here rather than taken from $random so that a seed gives the same
    // stream on any simulator, and it costs a third of a xorshift in Icarus.
    bit [63:0] rng_state;
    real       spare_gaussian;
    bit        spare_ready = 1'b0;

    function real next_uniform();
        rng_state = rng_state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return ((rng_state >> 11) + 0.5) * (1.0 / 9007199254740992.0);
    endfunction

    function real next_gaussian();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare_gaussian;
        end
        radius = $sqrt(-2.0 * $ln(next_uniform()));
        angle = 2.0 * PI * next_uniform();
        spare_gaussian = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // splitmix64 of the seed, so that neighbouring seeds start far apart
    function void seed_generator(input longint unsigned value);
        bit [63:0] mixed;
        mixed = value + 64'h9E3779B97F4A7C15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        rng_state = mixed ^ (mixed >> 31);
        spare_ready = 1'b0;
    endfunction

    function real draw(input real sigma);
        return (sigma > 0.0) ? sigma * next_gaussian() : 0.0;
    endfunction

    // SETTLING
    // Linear settling with time constant tau over the phase, after a slewing start when the step is larger
    // than slew * tau. Returns the part of the step reached by the end of the phase. decay is exp(-phase/tau).
    function real settle(input real step, input real tau, input real slew, input real decay);
        real size, slewing;
        size = (step < 0.0) ? -step : step;
        if (size <= slew * tau)
            return step * (1.0 - decay);
        slewing = size / slew - tau;
        if (slewing >= phase_s)
            return (step < 0.0) ? -slew * phase_s : slew * phase_s;
        return (step < 0.0) ? step + slew * tau * $exp(-(phase_s - slewing) / tau)
                            : step - slew * tau * $exp(-(phase_s - slewing) / tau);
    endfunction

    // PARAMETER LOADING
    function real finite(input string name, input real value);
        if (!(value == value) || (value * 0.0 != 0.0))
            $fatal(1, "boostmod_model: plusarg %s is not a finite number", name);
        return value;
    endfunction

    task load(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value))
            $fatal(1, "boostmod_model: plusarg +%s= is missing", name);
        value = finite(name, value);
    endtask

    task scale(input string name, inout real value);
        string format;
        format = {name, "=%f"};
        if ($value$plusargs(format, value) && !(finite(name, value) >= 0.0))
            $fatal(1, "boostmod_model: plusarg %s must not be negative", name);
    endtask

    task need_positive(input string name, input real value);
        if (!(value > 0.0))
            $fatal(1, "boostmod_model: plusarg %s must be positive", name);
    endtask

    initial begin
        real kt, ota1_bandwidth, ota2_bandwidth, cosine, response;
        real flicker_zero [FLICKER_STAGES];
        dout = 1'b0;

        load("temp_c", temp_c);
        load("vref_v", vref_v);
        load("cs1_f", cs1_f);
        load("ci1_f", ci1_f);
        load("cg_f", cg_f);
        load("cs2a_f", cs2a_f);
        load("cs2b_f", cs2b_f);
        load("ci2_f", ci2_f);
        load("cp1_f", cp1_f);
        load("cp2_f", cp2_f);
        load("a0_1", a0_1);
        load("a0_2", a0_2);
        load("tau1_s", tau1_s);
        load("tau2_s", tau2_s);
        load("slew1_vps", slew1_vps);
        load("slew2_vps", slew2_vps);
        load("phase_s", phase_s);
        load("ota1_white_v2hz", ota1_white_v2hz);
        load("ota1_flicker_v2", ota1_flicker_v2);
        load("ota1_unity_hz", ota1_unity_hz);
        load("ota2_white_v2hz", ota2_white_v2hz);
        load("ota1_offset_v", ota1_offset_v);
        load("trim_step_v", trim_step_v);
        load("comparator_offset_v", comparator_offset_v);
        load("k2_1", k2_1);
        load("k3_1", k3_1);
        load("k2_2", k2_2);
        load("k3_2", k3_2);
        load("limit1_high_v", limit1_high_v);
        load("limit1_low_v", limit1_low_v);
        load("limit2_high_v", limit2_high_v);
        load("limit2_low_v", limit2_low_v);
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "boostmod_model: plusarg +seed= is missing");

        need_positive("cs1_f", cs1_f);
        need_positive("ci1_f", ci1_f);
        need_positive("cs2a_f", cs2a_f);
        need_positive("cs2b_f", cs2b_f);
        need_positive("ci2_f", ci2_f);
        need_positive("a0_1", a0_1);
        need_positive("a0_2", a0_2);
        need_positive("tau1_s", tau1_s);
        need_positive("tau2_s", tau2_s);
        need_positive("slew1_vps", slew1_vps);
        need_positive("slew2_vps", slew2_vps);
        need_positive("phase_s", phase_s);
        need_positive("ota1_unity_hz", ota1_unity_hz);
        if (temp_c < -273.15 || cg_f < 0.0 || cp1_f < 0.0 || cp2_f < 0.0 || ota1_white_v2hz < 0.0 ||
            ota1_flicker_v2 < 0.0 || ota2_white_v2hz < 0.0)
            $fatal(1, "boostmod_model: a temperature, capacitance or noise density is out of range");
        if (!(limit1_low_v < 0.0 && limit1_high_v > 0.0 && limit2_low_v < 0.0 && limit2_high_v > 0.0))
            $fatal(1, "boostmod_model: each output's limits must lie either side of zero");

        scale("ktc_scale", ktc_scale);
        scale("ota1_white_scale", ota1_white_scale);
        scale("ota1_flicker_scale", ota1_flicker_scale);
        scale("ota2_white_scale", ota2_white_scale);

        // Feedback factors for the charge balance of each clock
        beta1 = ci1_f / (ci1_f + cp1_f + cs1_f + cg_f);
        beta2 = ci2_f / (ci2_f + cp2_f + cs2a_f + cs2b_f);
        held1 = (ci1_f + cp1_f) / ci1_f;
        held2 = (ci2_f + cp2_f) / ci2_f;
        decay1 = $exp(-phase_s / tau1_s);
        decay2 = $exp(-phase_s / tau2_s);

        // kT/C
        // Every sampling capacitor takes kT/C in phase 1 and again in phase 2, on each side. All of it lands in
        // the charge packet of the same phase 2, so each integrator draws one charge of variance 4kT times
        // the sum of its sampling capacitors (Cs1 and Cg, or Cs2a and Cs2b) a clock.
        kt = BOLTZMANN * (temp_c + 273.15);
        ktc1 = $sqrt(4.0 * kt * (cs1_f + cg_f)) / ci1_f;
        ktc2 = $sqrt(4.0 * kt * (cs2a_f + cs2b_f)) / ci2_f;

        // OTA white noise
        // The end of phase 2 samples each OTA's white noise through its closed loop, whose noise bandwidth is
        // pi/2 beta f_unity for OTA1 and 1/(4 tau2) for OTA2 (the same for one pole). The floor of half the
        // clock keeps the in-band part at its density when a loop is slow. The in-band white noise is part of
        // this sample and is not drawn again.
        ota1_bandwidth = PI / 2.0 * beta1 * ota1_unity_hz;
        ota2_bandwidth = 1.0 / (4.0 * tau2_s);
        ota1_sigma = $sqrt(ota1_white_v2hz * ((ota1_bandwidth > CLOCK_HZ / 2.0) ? ota1_bandwidth : CLOCK_HZ / 2.0));
        ota2_sigma = $sqrt(ota2_white_v2hz * ((ota2_bandwidth > CLOCK_HZ / 2.0) ? ota2_bandwidth : CLOCK_HZ / 2.0));

        seed_generator(seed);

        // OTA1 flicker noise
        // One white source through first-order pole-zero pairs, with poles from 1 Hz to 46 kHz and each zero
        // half a step above its pole, has a slope of 1/f within 0.07 dB from 10 Hz to 7.8 kHz. It runs as
        // the partial fractions of that cascade, first-order low-pass branches of one source with positive
        // weights, scaled to K/f at 1 kHz. It starts from rest, so the noise below about 1/t is short for the
        // first t seconds of a run.
        for (int k = 0; k < FLICKER_STAGES; k++) begin
            flicker_pole[k] = $exp(-2.0 * PI * FLICKER_LOW_HZ * FLICKER_RATIO ** k / CLOCK_HZ);
            flicker_zero[k] = $exp(-2.0 * PI * FLICKER_LOW_HZ * FLICKER_RATIO ** (k + 0.5) / CLOCK_HZ);
        end
        flicker_direct = 1.0;
        cosine = $cos(2.0 * PI * FLICKER_REFERENCE_HZ / CLOCK_HZ);
        response = 1.0;
        for (int k = 0; k < FLICKER_STAGES; k++) begin
            flicker_direct = flicker_direct * flicker_zero[k] / flicker_pole[k];
            flicker_weight[k] = 1.0;
            for (int j = 0; j < FLICKER_STAGES; j++) begin
                flicker_weight[k] = flicker_weight[k] * (1.0 - flicker_zero[j] / flicker_pole[k]);
                if (j != k)
                    flicker_weight[k] = flicker_weight[k] / (1.0 - flicker_pole[j] / flicker_pole[k]);
            end
            response = response * (1.0 - 2.0 * flicker_zero[k] * cosine + flicker_zero[k] * flicker_zero[k])
                                / (1.0 - 2.0 * flicker_pole[k] * cosine + flicker_pole[k] * flicker_pole[k]);
        end
        // unit white samples have the one-sided density 2 / CLOCK_HZ
        flicker_scale = $sqrt(ota1_flicker_v2 / FLICKER_REFERENCE_HZ / (2.0 / CLOCK_HZ * response));
        pole0 = flicker_pole[0];
        weight0 = flicker_weight[0];
        pole1 = flicker_pole[1];
        weight1 = flicker_weight[1];
        pole2 = flicker_pole[2];
        weight2 = flicker_weight[2];
        pole3 = flicker_pole[3];
        weight3 = flicker_weight[3];
        pole4 = flicker_pole[4];
        weight4 = flicker_weight[4];
        pole5 = flicker_pole[5];
        weight5 = flicker_weight[5];
        pole6 = flicker_pole[6];
        weight6 = flicker_weight[6];
        pole7 = flicker_pole[7];
        weight7 = flicker_weight[7];
    end

    // ONE CLOCK
    // The comparator decides on y2 at the rise of clk and both DACs use that decision in phase 2. Both
    // integrators sample in phase 1 and integrate in phase 2, so each update uses the states before it.
    always @(posedge clk) begin
        bit  decision;
        real dac, error1, error2, white, target1, target2, next_y1, next_y2;
        real charge1, charge2, last_gain1, last_gain2, leak1, leak2, gain1, gain2;

        decision = (y2 + comparator_offset_v > 0.0);
        dout <= #5 decision;
        dac = decision ? vref_v : -vref_v;

        // OTA input errors in phase 2
        error1 = ota1_offset_v + (trim[4] ? -trim_step_v : trim_step_v) * trim[3:0] + ota1_white_scale * draw(ota1_sigma);
        if (ota1_flicker_v2 > 0.0) begin
            white = flicker_scale * next_gaussian();
            branch0 = pole0 * branch0 + white;
            branch1 = pole1 * branch1 + white;
            branch2 = pole2 * branch2 + white;
            branch3 = pole3 * branch3 + white;
            branch4 = pole4 * branch4 + white;
            branch5 = pole5 * branch5 + white;
            branch6 = pole6 * branch6 + white;
            branch7 = pole7 * branch7 + white;
            error1 += ota1_flicker_scale * (flicker_direct * white + weight0 * branch0 + weight1 * branch1
                                         + weight2 * branch2 + weight3 * branch3 + weight4 * branch4
                                         + weight5 * branch5 + weight6 * branch6 + weight7 * branch7);
        end
        error2 = ota2_white_scale * draw(ota2_sigma);

        // Phase 1 samples, then the phase 2 charge
        charge1 = (cs1_f * ((test ? 0.0 : vin) - dac) - cg_f * y2) / ci1_f + ktc_scale * draw(ktc1)
                  + error1 / beta1 - held1 * error1_last;
        charge2 = (cs2a_f * y1 - cs2b_f * dac) / ci2_f + ktc_scale * draw(ktc2) + error2 / beta2 - held2 * error2_last;

        // Charge balance at the gain of the output level
        // The OTA holds y with an input error of -y/A(y), where A(y) = a0 (1 - k2 y - k3 y^2) is its
        // large-signal gain, so y(n) (1 + 1/(A(y(n)) beta)) = y(n-1) (1 + (Ci + Cp)/(A(y(n-1)) Ci)) + charge/Ci.
        // A(y(n)) is taken at the level that A(y(n-1)) predicts, which leaves an error of order 1/A^2.
        last_gain1 = a0_1 * (1.0 - (k2_1 + k3_1 * y1) * y1);
        last_gain2 = a0_2 * (1.0 - (k2_2 + k3_2 * y2) * y2);
        leak1 = 1.0 + (ci1_f + cp1_f) / (last_gain1 * ci1_f);
        leak2 = 1.0 + (ci2_f + cp2_f) / (last_gain2 * ci2_f);
        target1 = (leak1 * y1 + charge1) / (1.0 + 1.0 / (last_gain1 * beta1));
        target2 = (leak2 * y2 + charge2) / (1.0 + 1.0 / (last_gain2 * beta2));
        gain1 = 1.0 / (1.0 + 1.0 / (a0_1 * (1.0 - (k2_1 + k3_1 * target1) * target1) * beta1));
        gain2 = 1.0 / (1.0 + 1.0 / (a0_2 * (1.0 - (k2_2 + k3_2 * target2) * target2) * beta2));
        target1 = gain1 * leak1 * y1 + gain1 * charge1;
        target2 = gain2 * leak2 * y2 + gain2 * charge2;

        // Settling, then the output limits
        next_y1 = y1 + settle(target1 - y1, tau1_s, slew1_vps, decay1);
        next_y2 = y2 + settle(target2 - y2, tau2_s, slew2_vps, decay2);
        if (next_y1 > limit1_high_v) next_y1 = limit1_high_v;
        if (next_y1 < limit1_low_v) next_y1 = limit1_low_v;
        if (next_y2 > limit2_high_v) next_y2 = limit2_high_v;
        if (next_y2 < limit2_low_v) next_y2 = limit2_low_v;

        y1 = next_y1;
        y2 = next_y2;
        error1_last = error1;
        error2_last = error2;
        clocks += 1;

        if (y1 > y1_high) y1_high = y1;
        if (y1 < y1_low) y1_low = y1;
        if (y2 > y2_high) y2_high = y2;
        if (y2 < y2_low) y2_low = y2;
    end

    // INTEGRATOR PEAKS
    // Each side is taken as the common mode plus or minus half the differential state.
    final begin
        $display("boostmod_model: clocks %0d", clocks);
        $display("boostmod_model: peak y1p high %.6e low %.6e", y1_high / 2.0, y1_low / 2.0);
        $display("boostmod_model: peak y1n high %.6e low %.6e", -y1_low / 2.0, -y1_high / 2.0);
        $display("boostmod_model: peak y2p high %.6e low %.6e", y2_high / 2.0, y2_low / 2.0);
        $display("boostmod_model: peak y2n high %.6e low %.6e", -y2_low / 2.0, -y2_high / 2.0);
        $display("boostmod_model: peaks are from the %.2f V output common mode", MID_LEVEL);
    end

endmodule
