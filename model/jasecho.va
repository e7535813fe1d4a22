// Jasecho receive front end, behavioural model for system simulation.
// Parameters hold at one corner; model/fit.py takes them from the transistor benches, and the
// defaults are its fit at tt.

`include "constants.vams"
`include "disciplines.vams"

module jasecho(in, test_in, outp, outn, gain1, gain0, reset, test_en, vdd, vss);
    inout in, test_in, outp, outn, gain1, gain0, reset, test_en, vdd, vss;
    electrical in, test_in, outp, outn, gain1, gain0, reset, test_en, vdd, vss;
    electrical gain1_q, gain0_q, test_q, coupled, band;

    // mid-band transimpedance, (outp - outn) over the current into in
    parameter real rt6 = 81.2e3;
    parameter real rt12 = 161e3;
    parameter real rt18 = 322e3;

    // passband and swing
    parameter real f_low = 2e3 from (0:inf);
    parameter real f_high = 56.8e6 from (0:inf);
    parameter real v_swing = 1.65 from (0:inf);
    parameter real v_out_cm = 0.9;

    // input, test path and noise
    parameter real in_cm_ratio = 0.45 from (0:1);
    parameter real r_in = 10 from (0:inf);
    parameter real r_test = 20e3 from (0:inf);
    parameter real i_noise = 1.26e-12 from [0:inf);

    // pins and latches
    parameter real r_out = 100 from (0:inf);
    parameter real r_latch = 1e3 from (0:inf);
    parameter real r_hold = 1e9 from (0:inf);
    parameter real c_latch = 1e-12 from (0:inf);
    parameter real g_reset = 1e3 from (0:inf);

    real supply, threshold, in_cm, resetting, open_gate, zt, i_chip, drive, v_diff;

    analog begin
        supply = V(vdd, vss);
        threshold = 0.5 * supply;
        in_cm = in_cm_ratio * supply;
        resetting = V(reset, vss) > threshold ? 1.0 : 0.0;

        // mode latches, transparent while reset is high
        // A closed latch leaks to its pin through r_hold, about 1 ms with c_latch, so a DC
        // point takes the pins and any bench shorter than that keeps the latched state.
        open_gate = resetting / r_latch + (1.0 - resetting) / r_hold;
        I(gain1_q, vss) <+ open_gate * V(gain1_q, gain1) + c_latch * ddt(V(gain1_q, vss));
        I(gain0_q, vss) <+ open_gate * V(gain0_q, gain0) + c_latch * ddt(V(gain0_q, vss));
        I(test_q, vss) <+ open_gate * V(test_q, test_en) + c_latch * ddt(V(test_q, vss));

        // thermometer decode: 00 6 dB, 01 12 dB, 1x 18 dB
        zt = V(gain1_q, vss) > threshold ? rt18 : (V(gain0_q, vss) > threshold ? rt12 : rt6);

        // input: a virtual ground at the input common mode, and Rtest from test_in
        I(in, vss) <+ (V(in, vss) - in_cm) / r_in;
        I(in, vss) <+ white_noise(i_noise * i_noise, "input");
        I(test_in, in) <+ (V(test_q, vss) > threshold ? 1.0 : 0.0) * V(test_in, in) / r_test;
        i_chip = (V(in, vss) - in_cm) / r_in;

        // lower corner: the coupling state follows the drive through a low-pass at f_low,
        // and in reset it tracks the drive so that the release is clean
        drive = (1.0 - resetting) * zt * i_chip;
        I(coupled, vss) <+ (1.0 + resetting * g_reset) * (V(coupled, vss) - drive)
                           + ddt(V(coupled, vss)) / (`M_TWO_PI * f_low);

        // upper corner
        I(band, vss) <+ V(band, vss) - (drive - V(coupled, vss))
                        + ddt(V(band, vss)) / (`M_TWO_PI * f_high);

        // soft clipping at the swing, split about the output common mode
        v_diff = v_swing * tanh(V(band, vss) / v_swing);
        I(outp, vss) <+ (V(outp, vss) - v_out_cm - 0.5 * v_diff) / r_out;
        I(outn, vss) <+ (V(outn, vss) - v_out_cm + 0.5 * v_diff) / r_out;
    end
endmodule
