// ------------------------------------------------------------------------------
// band_search.sv: binary search of the oscillator band
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module band_search #(
    parameter int WIDTH  = 10,
    parameter int TARGET = 256,
    parameter int LIMIT  = 4
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             start,
    input  logic             stop,
    input  logic             count_done,
    input  logic [WIDTH-1:0] count,
    output logic             measure,
    output logic [2:0]       band,
    output logic             done,
    output logic             fail
);

    typedef enum logic [1:0] {
        IDLE,
        TRIAL,
        CHOOSE
    } state_t;

    state_t           state;
    logic [1:0]       trial;
    logic             any_low;
    logic [2:0]       below;
    logic [WIDTH-1:0] counts [8];

    logic             high;
    logic             upper_nearer;
    logic [2:0]       above;
    logic [2:0]       chosen;

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
        return value > WIDTH'(TARGET) ? value - WIDTH'(TARGET) : WIDTH'(TARGET) - value;
    endfunction

    assign high  = count > WIDTH'(TARGET);
    assign above = below + 1'b1;

    // Ties keep the lower band
    assign upper_nearer = (below != 3'd7) && (distance(counts[above]) < distance(counts[below]));
    assign chosen       = upper_nearer ? above : below;

    // Trials
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state   <= IDLE;
            trial   <= '0;
            any_low <= 1'b0;
            below   <= '0;
            band    <= 3'd4;
            measure <= 1'b0;
            done    <= 1'b0;
            fail    <= 1'b0;
            for (int i = 0; i < 8; i++)
                counts[i] <= '0;
        end else begin
            measure <= 1'b0;
            done    <= 1'b0;

            if (stop) begin
                state <= IDLE;
            end else if (start) begin
                state   <= TRIAL;
                trial   <= '0;
                any_low <= 1'b0;
                below   <= '0;
                band    <= 3'd4;
                measure <= 1'b1;
                fail    <= 1'b0;
                for (int i = 0; i < 8; i++)
                    counts[i] <= '0;
            end else begin
                case (state)
                    TRIAL:
                        if (count_done) begin
                            counts[band] <= count;
                            if (!high) begin
                                any_low <= 1'b1;
                                below   <= band;
                            end

                            // Next bit, a fourth trial on band 0, or the choice
                            case (trial)
                                2'd0: begin
                                    band    <= {!high, 2'b10};
                                    measure <= 1'b1;
                                end
                                2'd1: begin
                                    band    <= {band[2], !high, 1'b1};
                                    measure <= 1'b1;
                                end
                                2'd2:
                                    if (!any_low && high) begin
                                        band    <= 3'd0;
                                        measure <= 1'b1;
                                    end else begin
                                        state <= CHOOSE;
                                    end
                                default:
                                    state <= CHOOSE;
                            endcase
                            trial <= trial + 1'b1;
                        end

                    CHOOSE: begin
                        band  <= chosen;
                        fail  <= distance(counts[chosen]) > WIDTH'(LIMIT);
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
