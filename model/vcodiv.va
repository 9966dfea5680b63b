// ------------------------------------------------------------------------------
// vcodiv.va: phase-integrating oscillator with the divided clock
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module vcodiv(vctrl, out, vss);
    input vctrl;
    output out;
    inout vss;
    electrical vctrl, out, vss;

    // Fit about the lock point
    parameter real v0    = 0.575;
    parameter real f0    = 8.0e9;
    parameter real k1    = 670e6;
    parameter real k2    = 0.0;
    parameter real k3    = 0.0;

    // Divider and clock edge
    parameter real ratio = 32;
    parameter real phase = 0.0;
    parameter real vhigh = 1.2;
    parameter real sharp = 20;
    parameter real rout  = 200;

    real dv, fosc, cycles;

    analog begin
        dv = V(vctrl, vss) - v0;
        fosc = f0 + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv;

        // Output cycles; the edge is a smooth function of phase, as no event functions are used.
        // The start phase is added outside idt, whose initial condition OpenVAF does not apply.
        cycles = phase + idt(fosc / ratio, 0);
        I(out, vss) <+ (V(out, vss) - 0.5 * vhigh * (1 + tanh(sharp * sin(`M_TWO_PI * cycles)))) / rout;
    end
endmodule
