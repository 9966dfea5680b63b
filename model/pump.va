// ------------------------------------------------------------------------------
// pump.va: charge pump with hold to vmid
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module pump(up, dn, hold, vmid, vctrl, vss);
    input up, dn, hold, vmid;
    output vctrl;
    inout vss;
    electrical up, dn, hold, vmid, vctrl, vss;

    parameter real icp_up = 50e-6;
    parameter real icp_dn = 50e-6;
    parameter real rhold  = 1e3;
    parameter real vhigh  = 1.2;
    parameter real knee   = 0.05;

    real on_up, on_dn, held, room_up, room_dn;

    analog begin
        on_up = 0.5 * (1 + tanh((V(up, vss) - 0.5 * vhigh) / 0.02));
        on_dn = 0.5 * (1 + tanh((V(dn, vss) - 0.5 * vhigh) / 0.02));
        held  = 0.5 * (1 + tanh((V(hold, vss) - 0.5 * vhigh) / 0.02));

        // Sources lose their current within a knee of the rails, as the transistor pump does
        room_up = tanh(max(vhigh - V(vctrl, vss), 0) / knee);
        room_dn = tanh(max(V(vctrl, vss), 0) / knee);

        I(vctrl, vss) <+ (1 - held) * (icp_dn * on_dn * room_dn - icp_up * on_up * room_up);
        I(vctrl, vmid) <+ held * V(vctrl, vmid) / rhold;
    end
endmodule
