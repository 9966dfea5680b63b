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

    // Time step about every EDGE_EVERY-th rising edge from cycle EDGE_FIRST on,
    // none while EDGE_STEP is 0
    parameter real edge_step  = 0;
    parameter real edge_span  = 0.025;
    parameter real edge_every = 1;
    parameter real edge_first = 1;

    real dv, fosc, cycles, turn, ahead, behind;

    analog begin
        dv = V(vctrl, vss) - v0;
        fosc = f0 + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv;

        // Output cycles; the edge is a smooth function of phase, as no event functions are used.
        // The start phase is added outside idt, whose initial condition OpenVAF does not apply.
        cycles = phase + idt(fosc / ratio, 0);
        I(out, vss) <+ (V(out, vss) - 0.5 * vhigh * (1 + tanh(sharp * sin(`M_TWO_PI * cycles)))) / rout;

        // A step that crosses an edge in one go moves the timing of a clocked load
        // by tens of ps, so the step is halved on the way in and held across the edge.
        if (edge_step > 0) begin
            turn = cycles - edge_first;
            turn = turn - edge_every * floor(turn / edge_every);
            ahead = (edge_every - edge_span - turn) * ratio / fosc;
            behind = (turn - edge_span) * ratio / fosc;
            if (ahead <= 0 || behind <= 0)
                $bound_step(edge_step);
            else
                $bound_step(max(edge_step, 0.5 * ahead));
        end
    end
endmodule
