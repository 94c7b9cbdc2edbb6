`include "constants.vams"
`include "disciplines.vams"

// logic level of a pin against vdd/2
`define LEVEL(pin) (0.5 * (1 + tanh((V(pin, vss) - V(vdd, vss) / 2) / logic_width)))

// unit slope, limited at the knee
`define LIMIT(x, knee) ((knee) * tanh((x) / (knee)))

// Internal states are voltages on nodes of 1 pF (integrators) or 1 mS (poles and copies), so that
// their currents stay near those of the circuit.
`define C_STATE 1e-12
`define G_STATE 1e-3

module pohtra_model(vdd, vss, in_p, in_n, out_p, out_n,
        therm0, therm1, therm2, therm3, therm4, therm5, therm6, therm7, therm8, therm9, therm10,
        therm11, therm12, therm13, therm14, therm15, therm16, therm17, therm18, therm19, therm20, therm21,
        therm22, therm23, therm24, therm25, therm26, therm27, therm28, therm29, therm30,
        trim5, trim4, trim3, trim2, trim1, trim0, trim_half, cal_zero, int_reset, lms_hold, notch_on,
        cmp_clk, cmp_out, vatt_p, vatt_n);

    inout vdd, vss, in_p, in_n, out_p, out_n, cmp_out, vatt_p, vatt_n;
    input therm0, therm1, therm2, therm3, therm4, therm5, therm6, therm7, therm8, therm9, therm10,
          therm11, therm12, therm13, therm14, therm15, therm16, therm17, therm18, therm19, therm20, therm21,
          therm22, therm23, therm24, therm25, therm26, therm27, therm28, therm29, therm30;
    input trim5, trim4, trim3, trim2, trim1, trim0, trim_half, cal_zero, int_reset, lms_hold, notch_on, cmp_clk;
    electrical vdd, vss, in_p, in_n, out_p, out_n, cmp_out, vatt_p, vatt_n;
    electrical therm0, therm1, therm2, therm3, therm4, therm5, therm6, therm7, therm8, therm9, therm10,
               therm11, therm12, therm13, therm14, therm15, therm16, therm17, therm18, therm19, therm20, therm21,
               therm22, therm23, therm24, therm25, therm26, therm27, therm28, therm29, therm30;
    electrical trim5, trim4, trim3, trim2, trim1, trim0, trim_half, cal_zero, int_reset, lms_hold, notch_on, cmp_clk;

    // differential states
    electrical vi, bp_core, lp, bp, vi_sum, bp_sum, bp_mult, enable;

    // input coupling
    parameter real input_gain = 0.966 from (0:1];
    parameter real input_cap = 0.2e-12 from [0:inf);

    // biquad
    parameter real centre_step = 2e6 from (0:inf);
    parameter real base_units = 4.6 from (0:inf);
    parameter real quality = 0.8 from (0:inf);
    parameter real centre_gain = 0.9 from (0:inf);
    parameter real lp_ratio = 0.9 from (0:inf);
    parameter real excess_pole = 1e12 from (0:inf);
    parameter real unit_knee = 0.6 from (0:inf);

    // summer
    parameter real vi_gain = 1 from (0:inf);
    parameter real vi_slope = 0;
    parameter real vi_off_step = 0;
    parameter real vi_pole = 1e12 from (0:inf);
    parameter real bp_gain0 = 1.1;
    parameter real bp_gain1 = 1;
    parameter real bp_gain2 = 0;
    parameter real bp_gain3 = 0;
    parameter real bp_knee = 0.15 from (0:inf);
    parameter real bp_pole = 1e12 from (0:inf);
    parameter real enable_time = 5e-9 from (0:inf);
    parameter real out_cm = 1.4;
    parameter real out_res = 10 from (0:inf);

    // multiplier, offsets and trim steps in V2 at its pins
    parameter real mult_gain = 800e-6;
    parameter real mult_knee = 0.15 from (0:inf);
    parameter real mult_pole = 1e12 from (0:inf);
    parameter real leak = 0;
    parameter real offset_run = 0;
    parameter real offset_cal = 0;

    // integrator
    parameter real int_cap = 0.56e-12 from (0:inf);
    parameter real int_leak = 0 from [0:inf);
    parameter real reset_res = 2e3 from (0:inf);
    parameter real att_limit = 0.5 from (0:inf);
    parameter real clamp_cond = 1e-3 from (0:inf);
    parameter real clamp_width = 0.01 from (0:inf);
    parameter real att_cm = 1.1;
    parameter real cm_cond = 1e-6 from (0:inf);

    // trim DAC, each bit's step from code 100000
    parameter real trim_w0 = 40e-6;
    parameter real trim_w1 = 80e-6;
    parameter real trim_w2 = 160e-6;
    parameter real trim_w3 = 320e-6;
    parameter real trim_w4 = 640e-6;
    parameter real trim_w5 = 1280e-6;
    parameter real trim_half_w = -20e-6;

    // comparator and logic inputs
    parameter real cmp_offset = 0;
    parameter real cmp_width = 1e-3 from (0:inf);
    parameter real cmp_res = 100 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);

    real count, omega, gm1, gm2, gm3, gm4, vatt, gain_bp, residue;
    real zero, hold, reset, through, dac, offset, product, current, clamp;

    analog begin
        count = `LEVEL(therm0) + `LEVEL(therm1) + `LEVEL(therm2) + `LEVEL(therm3) +
            `LEVEL(therm4) + `LEVEL(therm5) + `LEVEL(therm6) + `LEVEL(therm7) +
            `LEVEL(therm8) + `LEVEL(therm9) + `LEVEL(therm10) + `LEVEL(therm11) +
            `LEVEL(therm12) + `LEVEL(therm13) + `LEVEL(therm14) + `LEVEL(therm15) +
            `LEVEL(therm16) + `LEVEL(therm17) + `LEVEL(therm18) + `LEVEL(therm19) +
            `LEVEL(therm20) + `LEVEL(therm21) + `LEVEL(therm22) + `LEVEL(therm23) +
            `LEVEL(therm24) + `LEVEL(therm25) + `LEVEL(therm26) + `LEVEL(therm27) +
            `LEVEL(therm28) + `LEVEL(therm29) + `LEVEL(therm30);
        omega = `M_TWO_PI * centre_step * (base_units + count);

        // input coupling
        I(in_p, vss) <+ input_cap * ddt(V(in_p, vss));
        I(in_n, vss) <+ input_cap * ddt(V(in_n, vss));
        I(vi) <+ `G_STATE * (V(vi) - input_gain * V(in_p, in_n));

        // biquad: C1 dbp/dt = gm1 vi - gm2 bp - gm4 lp, C2 dlp/dt = gm3 bp
        gm1 = `C_STATE * centre_gain * omega / quality;
        gm2 = `C_STATE * omega / quality;
        gm3 = `C_STATE * omega * lp_ratio;
        gm4 = `C_STATE * omega / lp_ratio;
        I(bp_core) <+ `C_STATE * ddt(V(bp_core)) - gm1 * `LIMIT(V(vi), unit_knee)
            + gm2 * `LIMIT(V(bp_core), unit_knee) + gm4 * `LIMIT(V(lp), unit_knee);
        I(lp) <+ `C_STATE * ddt(V(lp)) - gm3 * `LIMIT(V(bp_core), unit_knee);
        I(bp) <+ `G_STATE * (V(bp) - V(bp_core) + ddt(V(bp)) / (`M_TWO_PI * excess_pole));

        // summer: out = vi path - band-pass path
        vatt = V(vatt_p, vatt_n);
        gain_bp = bp_gain0 + vatt * (bp_gain1 + vatt * (bp_gain2 + vatt * bp_gain3));
        I(enable) <+ `G_STATE * (V(enable) - `LEVEL(notch_on) + enable_time * ddt(V(enable)));
        I(vi_sum) <+ `G_STATE * (V(vi_sum) - vi_gain * (1 + vi_slope * vatt) * (1 + (1 - V(enable)) * vi_off_step) * V(vi)
            + ddt(V(vi_sum)) / (`M_TWO_PI * vi_pole));
        I(bp_sum) <+ `G_STATE * (V(bp_sum) - `LIMIT(V(bp), bp_knee) + ddt(V(bp_sum)) / (`M_TWO_PI * bp_pole));
        residue = V(vi_sum) - V(enable) * gain_bp * V(bp_sum);
        I(out_p, vss) <+ (V(out_p, vss) - out_cm - residue / 2) / out_res;
        I(out_n, vss) <+ (V(out_n, vss) - out_cm + residue / 2) / out_res;

        // multiplier, with the trim DAC and the offset on its output
        I(bp_mult) <+ `G_STATE * (V(bp_mult) - `LIMIT(V(bp), mult_knee) + ddt(V(bp_mult)) / (`M_TWO_PI * mult_pole));
        zero = `LEVEL(cal_zero);
        hold = `LEVEL(lms_hold);
        reset = `LEVEL(int_reset);
        through = 1 - zero * (1 - leak);
        product = through * V(bp_mult) * V(out_p, out_n);
        offset = offset_run + zero * (offset_cal - offset_run);
        dac = trim_w5 * (`LEVEL(trim5) - 1) + trim_w4 * `LEVEL(trim4) + trim_w3 * `LEVEL(trim3)
            + trim_w2 * `LEVEL(trim2) + trim_w1 * `LEVEL(trim1) + trim_w0 * `LEVEL(trim0)
            + trim_half_w * `LEVEL(trim_half);
        current = (1 - hold) * mult_gain * (product + offset + dac);

        // integrator between the vatt pins
        // the integrator's outputs run into their rails beyond att_limit
        clamp = clamp_cond * ((vatt - att_limit) * (1 + tanh((vatt - att_limit) / clamp_width))
            + (vatt + att_limit) * (1 - tanh((vatt + att_limit) / clamp_width))) / 2;
        I(vatt_p, vatt_n) <+ int_cap * ddt(vatt) + int_leak * vatt + reset * vatt / reset_res + clamp - current;
        I(vatt_p, vss) <+ cm_cond * ((V(vatt_p, vss) + V(vatt_n, vss)) / 2 - att_cm);
        I(vatt_n, vss) <+ cm_cond * ((V(vatt_p, vss) + V(vatt_n, vss)) / 2 - att_cm);

        // Comparator without a clock: cmp_clk is left unused, because the logic reads cmp_out
        // while lms_hold holds vatt.
        I(cmp_out, vss) <+ (V(cmp_out, vss) - V(vdd, vss) * 0.5 * (1 + tanh((vatt - cmp_offset) / cmp_width))) / cmp_res;
    end

endmodule
