// ------------------------------------------------------------------------------
// bandvco.va: banded oscillator with the feedback and count clocks
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module bandvco(vctrl, band0, band1, band2, en, rstb, push, fb, count, tune, vss);
    input vctrl, band0, band1, band2, en, rstb, push;
    output fb, count, tune;
    inout vss;
    electrical vctrl, band0, band1, band2, en, rstb, push, fb, count, tune, vss;

    // Control voltages of the band curves
    parameter real vg0 = 0.35;
    parameter real vg1 = 0.44;
    parameter real vg2 = 0.53;
    parameter real vg3 = 0.62;
    parameter real vg4 = 0.71;
    parameter real vg5 = 0.80;

    // Band curves in Hz at vg0 to vg5
    parameter real f0_0 = 7.4500e+09;  parameter real f0_1 = 7.5103e+09;  parameter real f0_2 = 7.5706e+09;
    parameter real f0_3 = 7.6309e+09;  parameter real f0_4 = 7.6912e+09;  parameter real f0_5 = 7.7515e+09;
    parameter real f1_0 = 7.5800e+09;  parameter real f1_1 = 7.6403e+09;  parameter real f1_2 = 7.7006e+09;
    parameter real f1_3 = 7.7609e+09;  parameter real f1_4 = 7.8212e+09;  parameter real f1_5 = 7.8815e+09;
    parameter real f2_0 = 7.7100e+09;  parameter real f2_1 = 7.7703e+09;  parameter real f2_2 = 7.8306e+09;
    parameter real f2_3 = 7.8909e+09;  parameter real f2_4 = 7.9512e+09;  parameter real f2_5 = 8.0115e+09;
    parameter real f3_0 = 7.8400e+09;  parameter real f3_1 = 7.9003e+09;  parameter real f3_2 = 7.9606e+09;
    parameter real f3_3 = 8.0209e+09;  parameter real f3_4 = 8.0812e+09;  parameter real f3_5 = 8.1415e+09;
    parameter real f4_0 = 7.9700e+09;  parameter real f4_1 = 8.0303e+09;  parameter real f4_2 = 8.0906e+09;
    parameter real f4_3 = 8.1509e+09;  parameter real f4_4 = 8.2112e+09;  parameter real f4_5 = 8.2715e+09;
    parameter real f5_0 = 8.1000e+09;  parameter real f5_1 = 8.1603e+09;  parameter real f5_2 = 8.2206e+09;
    parameter real f5_3 = 8.2809e+09;  parameter real f5_4 = 8.3412e+09;  parameter real f5_5 = 8.4015e+09;
    parameter real f6_0 = 8.2300e+09;  parameter real f6_1 = 8.2903e+09;  parameter real f6_2 = 8.3506e+09;
    parameter real f6_3 = 8.4109e+09;  parameter real f6_4 = 8.4712e+09;  parameter real f6_5 = 8.5315e+09;
    parameter real f7_0 = 8.3600e+09;  parameter real f7_1 = 8.4203e+09;  parameter real f7_2 = 8.4806e+09;
    parameter real f7_3 = 8.5409e+09;  parameter real f7_4 = 8.6012e+09;  parameter real f7_5 = 8.6615e+09;

    // Fit about the lock point, used within span of v0 in its band
    parameter integer lockband   = 3 from [0:7];
    parameter real    v0         = 0.5884;
    parameter real    f0         = 8.0e9;
    parameter real    k1         = 670e6;
    parameter real    k2         = 0.0;
    parameter real    k3         = 0.0;
    parameter real    span       = 0.03;
    parameter real    blend      = 0.005;

    // Divider chain and start-up
    parameter real    ratio      = 32;
    parameter real    high       = 9.0e9;
    parameter real    free       = 6.5e9;
    parameter real    phase      = 0.75;
    parameter real    startup    = 100e-9;

    // Pins and clock edges
    parameter real    kpush      = 1e9;
    parameter real    vhigh      = 1.2;
    parameter real    sharp      = 20;
    parameter real    rout       = 200;
    parameter real    edgestep   = 0;
    parameter real    edgewindow = 20e-12;

    real v, b0, b1, b2, fband, dv, near, fosc, beyond, rate, awake, running, cycles, turn;

    analog function real pwl;
        input x, x0, x1, x2, x3, x4, x5, y0, y1, y2, y3, y4, y5;
        real x, x0, x1, x2, x3, x4, x5, y0, y1, y2, y3, y4, y5;
        begin
            if (x < x1)
                pwl = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
            else if (x < x2)
                pwl = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
            else if (x < x3)
                pwl = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
            else if (x < x4)
                pwl = y3 + (y4 - y3) * (x - x3) / (x4 - x3);
            else
                pwl = y4 + (y5 - y4) * (x - x4) / (x5 - x4);
        end
    endfunction

    analog function real weight;
        input code, b2, b1, b0;
        integer code;
        real b2, b1, b0;
        begin
            weight = ((code / 4) % 2 ? b2 : 1 - b2) * ((code / 2) % 2 ? b1 : 1 - b1)
                     * (code % 2 ? b0 : 1 - b0);
        end
    endfunction

    analog begin
        // Control voltage and band bits
        v = V(vctrl, vss);
        b0 = 0.5 * (1 + tanh((V(band0, vss) - 0.5 * vhigh) / 0.02));
        b1 = 0.5 * (1 + tanh((V(band1, vss) - 0.5 * vhigh) / 0.02));
        b2 = 0.5 * (1 + tanh((V(band2, vss) - 0.5 * vhigh) / 0.02));

        // Band curves, weighted by the band bits so that a code change is smooth
        fband = 0;
        fband = fband + weight(0, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f0_0, f0_1, f0_2, f0_3, f0_4, f0_5);
        fband = fband + weight(1, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f1_0, f1_1, f1_2, f1_3, f1_4, f1_5);
        fband = fband + weight(2, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f2_0, f2_1, f2_2, f2_3, f2_4, f2_5);
        fband = fband + weight(3, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f3_0, f3_1, f3_2, f3_3, f3_4, f3_5);
        fband = fband + weight(4, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f4_0, f4_1, f4_2, f4_3, f4_4, f4_5);
        fband = fband + weight(5, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f5_0, f5_1, f5_2, f5_3, f5_4, f5_5);
        fband = fband + weight(6, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f6_0, f6_1, f6_2, f6_3, f6_4, f6_5);
        fband = fband + weight(7, b2, b1, b0) * pwl(v, vg0, vg1, vg2, vg3, vg4, vg5,
                                              f7_0, f7_1, f7_2, f7_3, f7_4, f7_5);

        // Lock fit, joined smoothly to its band's curve
        dv = v - v0;
        near = 0.25 * (1 + tanh((dv + span) / blend)) * (1 + tanh((span - dv) / blend));
        fosc = fband + weight(lockband, b2, b1, b0) * near
               * (f0 + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv - fband);

        // The push pin offsets the frequency, for a bench that drives the loop off its curve
        fosc = fosc + kpush * V(push, vss);

        // Above its range the Miller divider free-runs, so the chain falls to a slow rate.
        beyond = 0.5 * (1 + tanh((fosc - high) / 10e6));
        rate = ((1 - beyond) * fosc + beyond * free) / ratio;

        // Start-up after en, and divider reset
        awake = idt(0.5 * (1 + tanh((V(en, vss) - 0.5 * vhigh) / 0.02)), 0);
        running = 0.5 * (1 + tanh((awake - startup) / 1e-9))
                  * 0.5 * (1 + tanh((V(en, vss) - 0.5 * vhigh) / 0.02))
                  * 0.5 * (1 + tanh((V(rstb, vss) - 0.5 * vhigh) / 0.02));

        // Clock edges are smooth functions of phase, as no event functions are used.
        // The start phase is added outside idt, whose initial condition OpenVAF does not apply.
        cycles = phase + idt(running * rate, 0);

        // Short steps about every rising feedback edge, so that the PFD's bridge
        // sees the crossing within one step (edgestep of zero leaves steps free)
        turn = cycles - floor(cycles);
        if (edgestep > 0 && min(turn, 1 - turn) < edgewindow * max(running * rate, 1))
            $bound_step(edgestep);

        // Feedback, count and frequency pins
        I(fb, vss) <+ (V(fb, vss) - 0.5 * vhigh * (1 + tanh(sharp * sin(`M_TWO_PI * cycles)))) / rout;
        I(count, vss) <+ (V(count, vss)
                          - 0.5 * vhigh * (1 + tanh(sharp * sin(`M_TWO_PI * (0.25 * cycles + 0.5))))) / rout;
        I(tune, vss) <+ (V(tune, vss) - 1e-9 * running * fosc) / rout;
    end
endmodule
