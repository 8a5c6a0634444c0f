// Herlume channel model

`include "constants.vams"
`include "disciplines.vams"

module herlume_model(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical charge, pole1, pole2, loop, filtered;

    // trim code and the fast path, fitted at codes 0 and 15
    parameter integer code = 8 from [0:15];
    parameter real cf_code0 = 110e-15 from (0:inf);
    parameter real cf_code15 = 140e-15 from (0:inf);
    parameter real tau1_code0 = 2e-9 from (0:inf);
    parameter real tau2_code0 = 0.5e-9 from (0:inf);
    parameter real tau1_code15 = 2e-9 from (0:inf);
    parameter real tau2_code15 = 0.5e-9 from (0:inf);

    // operating point and reset
    parameter real baseline = 0.35;
    parameter real vin = 0.45;
    parameter real rin = 10 from (0:inf);
    parameter real rf = 6e6 from (0:inf);

    // leakage loop
    parameter real loop_hz = 1e3 from (0:inf);
    parameter real rest_hz = 50 from (0:inf);
    parameter real loop_reference = 1e-6 from (0:inf);
    parameter real standing = 10e-9 from [0:inf);
    parameter real range = 1.5e-6 from (0:inf);
    parameter real loop_dc_gain = 1e5 from (1:inf);
    parameter real loop_scale = 1e-6 from (0:inf);
    parameter real windup_rate = 1e6 from (0:inf);

    // large-signal help on the filtered error, dead between its thresholds
    parameter real help_tau = 30e-6 from (0:inf);
    parameter real help_up_v = 0.1;
    parameter real help_down_v = -0.015;
    parameter real help_width = 3e-3 from (0:inf);
    parameter real help_up_slew = 1e-3 from [0:inf);
    parameter real help_down_slew = 1e-3 from [0:inf);

    // clamps from out to in: level at clamp_current and volts per decade
    parameter real clamp_current = 1e-6 from (0:inf);
    parameter real upper_v = 0.85;
    parameter real upper_decade = 0.2 from (0:inf);
    parameter real lower_v = 0.0;
    parameter real lower_decade = 0.2 from (0:inf);

    real weight, cf, tau1, tau2;
    real sense, error, crossover, loop_gain, loop_pole, loop_low, loop_high, loop_current;
    real up, down, help, upper, lower;

    analog begin
        // interpolate the trim between its fitted ends
        weight = code / 15.0;
        cf = cf_code0 + weight * (cf_code15 - cf_code0);
        tau1 = tau1_code0 + weight * (tau1_code15 - tau1_code0);
        tau2 = tau2_code0 + weight * (tau2_code15 - tau2_code0);

        // input held at its operating level, the current it needs sensed
        sense = (vin - V(in, vss)) / rin;
        I(in, vss) <+ -sense;

        // charge integrator with reset: cf dq/dt + q/rf = sense
        I(charge) <+ ddt(cf * V(charge)) + V(charge) / rf - sense;

        // two closed-loop poles
        I(pole1) <+ tau1 * ddt(V(pole1)) + V(pole1) - V(charge);
        I(pole2) <+ tau2 * ddt(V(pole2)) + V(pole2) - V(pole1);
        V(out, vss) <+ baseline + V(pole2);

        // leakage loop: the crossover grows with the loop current, from
        // rest_hz at the standing current to loop_hz at loop_reference
        error = V(out, vss) - baseline;
        loop_low = -standing;
        loop_high = range - standing;
        loop_current = min(max(V(loop) * loop_scale, loop_low), loop_high);
        crossover = rest_hz + (loop_hz - rest_hz) * max(loop_current, 0) / loop_reference;
        loop_gain = `M_TWO_PI * crossover / rf;
        loop_pole = `M_TWO_PI * rest_hz / loop_dc_gain;
        // help slews the loop current once the filtered error leaves the dead
        // band, through a smooth step that is exactly zero inside it
        I(filtered) <+ help_tau * ddt(V(filtered)) + V(filtered) - error;
        up = min(max((V(filtered) - help_up_v) / help_width, 0), 1);
        down = min(max((help_down_v - V(filtered)) / help_width, 0), 1);
        help = help_up_slew * up * up * (3 - 2 * up) - help_down_slew * down * down * (3 - 2 * down);

        I(loop) <+ ddt(V(loop)) + loop_pole * V(loop) - (loop_gain * error + help) / loop_scale
                   + windup_rate * (V(loop) - loop_current / loop_scale);
        I(in, vss) <+ -loop_current;

        // clamps take over the input current beyond the signal range
        upper = clamp_current * limexp(`M_LN10 * (V(out, vss) - upper_v) / upper_decade);
        lower = clamp_current * limexp(`M_LN10 * (lower_v - V(out, vss)) / lower_decade);
        I(out, in) <+ upper - lower;
    end
endmodule
