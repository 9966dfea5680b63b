// ------------------------------------------------------------------------------
// edgeguard.va: short time steps across a clock edge
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module edgeguard(clk, vss);
    input clk;
    inout vss;
    electrical clk, vss;

    parameter real low   = 0.1;
    parameter real high  = 1.1;
    parameter real tstep = 1e-12;

    analog begin
        if (V(clk, vss) > low && V(clk, vss) < high)
            $bound_step(tstep);
    end
endmodule
