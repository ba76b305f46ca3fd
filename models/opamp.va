// behavioural model of the two-stage Miller op-amp, pins as the transistor-level cell

`include "constants.vams"
`include "disciplines.vams"

module opamp_va(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;
    electrical first, second, noisy;

    // small signal with the 2 pF load, at three input levels and between them
    // quadratic in the logarithm, held at the end values beyond
    parameter real level_low = 0.7;
    parameter real level_mid = 0.9;
    parameter real level_high = 1.1;
    parameter real gain_low = 2000 from (1:inf);
    parameter real gain_mid = 2000 from (1:inf);
    parameter real gain_high = 2000 from (1:inf);
    parameter real pole1_low = 20e3 from (0:inf);
    parameter real pole1_mid = 20e3 from (0:inf);
    parameter real pole1_high = 20e3 from (0:inf);
    parameter real pole2_low = 100e6 from (0:inf);
    parameter real pole2_mid = 100e6 from (0:inf);
    parameter real pole2_high = 100e6 from (0:inf);
    parameter real zero = 1e9 exclude 0;

    // large signal
    parameter real slew_rise = 60e6 from (0:inf);
    parameter real slew_fall = 40e6 from (0:inf);
    parameter real out_min = 0.25 from (0:inf);
    parameter real out_max = 1.5 from (0:inf);
    parameter real cm_low = 0.55;
    parameter real cm_high = 1.4;
    parameter real cm_width = 0.02 from (0:inf);

    // dc and noise
    parameter real offset = 0;
    parameter real supply = 500e-6 from [0:inf);
    parameter real bias_resistance = 30e3 from (0:inf);
    parameter real noise = 14e-9 from [0:inf);

    // the first node's capacitance only scales its resistance and current
    localparam real c1 = 1e-12;
    localparam real rout = 1;

    real level, weight_low, weight_mid, weight_high, gain, pole1, pole2;
    real r1, gm, rise, fall, drive, common, window, middle, x, target, hi, lo;

    analog begin
        common = (V(INP, VSS) + V(INN, VSS)) / 2;
        level = min(max(common, level_low), level_high);
        weight_low = (level - level_mid) * (level - level_high) / ((level_low - level_mid) * (level_low - level_high));
        weight_mid = (level - level_low) * (level - level_high) / ((level_mid - level_low) * (level_mid - level_high));
        weight_high = (level - level_low) * (level - level_mid) / ((level_high - level_low) * (level_high - level_mid));
        gain = exp(weight_low * ln(gain_low) + weight_mid * ln(gain_mid) + weight_high * ln(gain_high));
        pole1 = exp(weight_low * ln(pole1_low) + weight_mid * ln(pole1_mid) + weight_high * ln(pole1_high));
        pole2 = exp(weight_low * ln(pole2_low) + weight_mid * ln(pole2_mid) + weight_high * ln(pole2_high));

        r1 = 1 / (2 * `M_PI * pole1 * c1);
        gm = gain / r1;
        rise = slew_rise * c1;
        fall = slew_fall * c1;

        // input pair, its common-mode window and its noise
        I(noisy, VSS) <+ V(noisy, VSS);
        I(noisy, VSS) <+ white_noise(noise * noise, "input");
        window = 1 / (1 + exp(-(common - cm_low) / cm_width)) / (1 + exp((common - cm_high) / cm_width));
        x = gm * window * (V(INP, INN) + V(noisy, VSS) + offset);

        // slew limits, rising and falling apart
        if (x >= 0)
            drive = rise * tanh(x / rise);
        else
            drive = fall * tanh(x / fall);

        // dominant pole
        I(first, VSS) <+ V(first, VSS) / r1 + c1 * ddt(V(first, VSS)) - drive;

        // second pole and zero
        I(second, VSS) <+ V(second, VSS) + ddt(V(second, VSS)) / (2 * `M_PI * pole2)
                          - V(first, VSS) - ddt(V(first, VSS)) / (2 * `M_PI * zero);

        // output swing, whose slope halves at out_min and out_max
        middle = V(VDD, VSS) / 2;
        hi = max(sqrt(2) * (out_max - middle), 1e-3);
        lo = max(sqrt(2) * (middle - out_min), 1e-3);
        if (V(second, VSS) >= 0)
            target = middle + hi * tanh(V(second, VSS) / hi);
        else
            target = middle + lo * tanh(V(second, VSS) / lo);
        I(OUT, VSS) <+ (V(OUT, VSS) - target) / rout;

        // supply and bias
        I(VDD, VSS) <+ supply * tanh(V(VDD, VSS) / 0.1);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / bias_resistance;
    end
endmodule
