// ------------------------------------------------------------------------------
// lock_detector.sv: lock and loss-of-lock from count windows
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detector #(
    parameter int WIDTH   = 10,
    parameter int TARGET  = 256,
    parameter int WINDOWS = 2
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             active,
    input  logic             count_done,
    input  logic [WIDTH-1:0] count,
    input  logic [3:0]       tolerance,
    input  logic             clear,
    output logic             lock,
    output logic             loss,
    output logic             loss_flag
);

    logic [WIDTH-1:0] distance;
    logic             near;
    logic             far;
    logic [1:0]       streak;

    assign distance = count > WIDTH'(TARGET) ? count - WIDTH'(TARGET) : WIDTH'(TARGET) - count;
    assign near     = distance <= WIDTH'(tolerance);

    // One count of hysteresis between lock and loss
    assign far      = distance > WIDTH'(tolerance) + 1'b1;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            lock      <= 1'b0;
            loss      <= 1'b0;
            loss_flag <= 1'b0;
            streak    <= '0;
        end else begin
            loss <= 1'b0;

            if (clear)
                loss_flag <= 1'b0;

            if (!active) begin
                lock   <= 1'b0;
                streak <= '0;
            end else if (count_done) begin
                if (near) begin
                    if (streak == 2'(WINDOWS - 1))
                        lock <= 1'b1;
                    else
                        streak <= streak + 1'b1;
                end else begin
                    streak <= '0;
                end

                if (far) begin
                    lock      <= 1'b0;
                    loss      <= 1'b1;
                    loss_flag <= 1'b1;
                end
            end
        end
    end

endmodule
