// ------------------------------------------------------------------------------
// synchroniser.sv: two-flop synchroniser
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] data,
    output logic [WIDTH-1:0] synced
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first  <= '0;
            synced <= '0;
        end else begin
            first  <= data;
            synced <= first;
        end
    end

endmodule
