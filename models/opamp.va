// behavioural model of the two-stage Miller op-amp, pins as the transistor-level cell

`include "constants.vams"
`include "disciplines.vams"

module opamp_va(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;
    electrical first, nulled, recovery, noisy;

    // levels of the interpolated parameters, quadratic in the logarithm
    // between them and held at the end values beyond
    parameter real level_low = 0.7;
    parameter real level_mid = 0.9;
    parameter real level_high = 1.1;

    // first stage
    parameter real gm1_low = 1e-3 from (0:inf);
    parameter real gm1_mid = 1e-3 from (0:inf);
    parameter real gm1_high = 1e-3 from (0:inf);
    parameter real r1_low = 100e3 from (0:inf);
    parameter real r1_mid = 100e3 from (0:inf);
    parameter real r1_high = 100e3 from (0:inf);
    parameter real c1 = 0.7e-12 from (0:inf);
    parameter real rise_current = 90e-6 from (0:inf);
    parameter real fall_current = 60e-6 from (0:inf);

    // Miller network from the first stage's node to OUT
    parameter real cc = 1.41e-12 from (0:inf);
    parameter real rz = 820 from (0:inf);

    // second stage
    parameter real gm2_low = 4.5e-3 from (0:inf);
    parameter real gm2_mid = 4.5e-3 from (0:inf);
    parameter real gm2_high = 4.5e-3 from (0:inf);
    parameter real r2 = 10e3 from (0:inf);
    parameter real source = 1.6e-3 from (0:inf);
    parameter real sink = 400e-6 from (0:inf);
    parameter real out_min = 0.25 from (0:inf);
    parameter real out_max = 1.5 from (0:inf);

    // common-mode window of the input pair
    parameter real cm_low = 0.55;
    parameter real cm_high = 1.4;
    parameter real cm_width = 0.02 from (0:inf);

    // offset left by the bias line after OUT moves, per volt of OUT
    parameter real bias_kick_low = 0.01 from (0:inf);
    parameter real bias_kick_mid = 0.01 from (0:inf);
    parameter real bias_kick_high = 0.01 from (0:inf);
    parameter real bias_tau = 8e-9 from (0:inf);

    // dc and noise
    parameter real offset = 0;
    parameter real supply = 500e-6 from [0:inf);
    parameter real bias_resistance = 30e3 from (0:inf);
    parameter real noise = 14e-9 from [0:inf);

    // A thousandth of each stage's drive bypasses its current limit, so that Newton still
    // sees the loop where a limit has cut it. Without it the operating point failed for
    // some trials of the fit, with the input window still closed at the first guess.
    localparam real leak = 1e-3;

    real level, weight_low, weight_mid, weight_high, gm1, r1, gm2, bias_kick;
    real common, window, x, drive, middle, hi, lo, height, ratio, brink, held, pull, limit;

    analog begin
        common = (V(INP, VSS) + V(INN, VSS)) / 2;
        level = min(max(common, level_low), level_high);
        weight_low = (level - level_mid) * (level - level_high) / ((level_low - level_mid) * (level_low - level_high));
        weight_mid = (level - level_low) * (level - level_high) / ((level_mid - level_low) * (level_mid - level_high));
        weight_high = (level - level_low) * (level - level_mid) / ((level_high - level_low) * (level_high - level_mid));
        gm1 = exp(weight_low * ln(gm1_low) + weight_mid * ln(gm1_mid) + weight_high * ln(gm1_high));
        r1 = exp(weight_low * ln(r1_low) + weight_mid * ln(r1_mid) + weight_high * ln(r1_high));
        gm2 = exp(weight_low * ln(gm2_low) + weight_mid * ln(gm2_mid) + weight_high * ln(gm2_high));
        bias_kick = exp(weight_low * ln(bias_kick_low) + weight_mid * ln(bias_kick_mid)
                        + weight_high * ln(bias_kick_high));

        // OUT's movement, high-passed at the bias line's recovery time
        I(recovery, VSS) <+ V(recovery, VSS) + bias_tau * ddt(V(recovery, VSS)) - bias_tau * ddt(V(OUT, VSS));

        // input pair, its common-mode window and its noise
        I(noisy, VSS) <+ V(noisy, VSS);
        I(noisy, VSS) <+ white_noise(noise * noise, "input");
        window = 1 / (1 + exp(-(common - cm_low) / cm_width)) / (1 + exp((common - cm_high) / cm_width));
        x = gm1 * window * (V(INP, INN) + V(noisy, VSS) + offset + bias_kick * V(recovery, VSS));

        // first stage, inverting, its current limited apart for each direction of OUT
        if (x >= 0)
            drive = rise_current * tanh(x / rise_current) + leak * x;
        else
            drive = fall_current * tanh(x / fall_current) + leak * x;
        I(first, VSS) <+ V(first, VSS) / r1 + c1 * ddt(V(first, VSS)) + drive;

        // Miller capacitance and nulling resistance
        I(first, nulled) <+ V(first, nulled) / rz;
        I(nulled, OUT) <+ cc * ddt(V(nulled, OUT));

        // second stage, inverting, its transconductance within its own current limits. The
        // output conductance rises towards the rails so that the open-loop gain halves at
        // out_min and out_max, and past 99.9% of the way to the rail it stays at that value to
        // keep Newton off the infinite slope.
        middle = V(VDD, VSS) / 2;
        hi = max(sqrt(2) * (out_max - middle), 1e-3);
        lo = max(sqrt(2) * (middle - out_min), 1e-3);
        height = V(OUT, VSS) >= middle ? hi : lo;
        ratio = (V(OUT, VSS) - middle) / height;
        brink = ratio >= 0 ? 0.999 : -0.999;
        if (abs(ratio) < 0.999)
            held = height * atanh(ratio);
        else
            held = height * (atanh(brink) + (ratio - brink) / (1 - brink * brink));
        // the limit is a sharp knee rather than a tanh, so that the current that holds OUT
        // off the middle leaves the gain where the swing bench measures it
        pull = -gm2 * V(first, VSS);
        limit = pull >= 0 ? source : sink;
        I(OUT, VSS) <+ held / r2 - pull / pow(1 + pow(pull / limit, 4), 0.25) - leak * pull;

        // supply and bias
        I(VDD, VSS) <+ supply * tanh(V(VDD, VSS) / 0.1);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / bias_resistance;
    end
endmodule
