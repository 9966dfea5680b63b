// ------------------------------------------------------------------------------
// rcfilter.va: series R and C1 with C2 across
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module rcfilter(vctrl, nz, vss);
    inout vctrl, nz, vss;
    electrical vctrl, nz, vss;

    parameter real r  = 8.1e3;
    parameter real c1 = 60e-12;
    parameter real c2 = 4.3e-12;

    analog begin
        I(vctrl, nz)  <+ V(vctrl, nz) / r;
        I(nz, vss)    <+ c1 * ddt(V(nz, vss));
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));
    end
endmodule
