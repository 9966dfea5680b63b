// ------------------------------------------------------------------------------
// gray_counter.sv: free-running Gray counter
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] next;

    assign next = binary + 1'b1;

    // Gray code is registered, so one bit moves at each edge
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= next;
            gray   <= next ^ (next >> 1);
        end
    end

endmodule
