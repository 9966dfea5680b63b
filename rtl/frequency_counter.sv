// ------------------------------------------------------------------------------
// frequency_counter.sv: count windows on the synchronised Gray count
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module frequency_counter #(
    parameter int WIDTH  = 10,
    parameter int GUARD  = 16,
    parameter int WINDOW = 512
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             start,
    input  logic             stop,
    input  logic             continuous,
    input  logic [WIDTH-1:0] gray,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT
    } phase_t;

    phase_t           phase;
    logic [9:0]       timer;
    logic [WIDTH-1:0] position;
    logic [WIDTH-1:0] origin;

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ code[i];
        return value;
    endfunction

    assign position = to_binary(gray);

    // Window timing
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase  <= IDLE;
            timer  <= '0;
            origin <= '0;
            count  <= '0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;

            if (stop) begin
                phase <= IDLE;
            end else if (start) begin
                phase <= SETTLE;
                timer <= 10'(GUARD - 1);
            end else begin
                case (phase)
                    SETTLE:
                        if (timer == 0) begin
                            origin <= position;
                            timer  <= 10'(WINDOW - 1);
                            phase  <= COUNT;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    // The end of one window is the start of the next
                    COUNT:
                        if (timer == 0) begin
                            count  <= position - origin;
                            done   <= 1'b1;
                            origin <= position;
                            timer  <= 10'(WINDOW - 1);
                            if (!continuous)
                                phase <= IDLE;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
