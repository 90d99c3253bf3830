// Trim search for the Orthem sensor. A sign-magnitude up/down counter moves the trim
// code one unit every four clock periods: up while the window reports ABOVE, down while it
// reports BELOW, and it holds when both or neither are set. Two consecutive in-window
// samples set DONE, and an end code that still sees the same side sets SAT; either one
// freezes the code until START or reset. Both comparator inputs pass a two-flop
// synchronizer, and a sample that is not a clean 10, 01 or 00 never reaches the state.
module ot_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    input  logic       below,
    output logic [5:0] en_n,
    output logic [5:0] en_r,
    output logic [6:0] code,
    output logic       done,
    output logic       sat
);

    localparam int unsigned FULL_SCALE = 63;

    // comparator synchronizer
    logic [1:0] above_sync, below_sync;
    logic       above_seen, below_seen;

    assign above_seen = above_sync[1];
    assign below_seen = below_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above_sync <= 2'b00;
            below_sync <= 2'b00;
        end else begin
            above_sync <= {above_sync[0], above};
            below_sync <= {below_sync[0], below};
        end
    end

    // step timer
    logic [1:0] phase;
    logic       tick;

    assign tick = (phase == 2'd3);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= 2'd0;
        else        phase <= phase + 2'd1;
    end

    // search state
    logic       searching;
    logic       negative;
    logic [5:0] magnitude;
    logic       in_window_once;

    logic       next_negative;
    logic [5:0] next_magnitude;
    logic       next_searching, next_done, next_sat, next_in_window_once;

    always_comb begin
        next_negative       = negative;
        next_magnitude      = magnitude;
        next_searching      = searching;
        next_done           = done;
        next_sat            = sat;
        next_in_window_once = in_window_once;

        if (start) begin
            next_negative       = 1'b0;
            next_magnitude      = 6'd0;
            next_searching      = 1'b1;
            next_done           = 1'b0;
            next_sat            = 1'b0;
            next_in_window_once = 1'b0;
        end else if (searching && tick) begin
            case ({above_seen, below_seen})
                2'b10: begin
                    next_in_window_once = 1'b0;
                    if (!negative && magnitude == FULL_SCALE) begin
                        next_sat       = 1'b1;
                        next_searching = 1'b0;
                    end else if (negative && magnitude == 6'd1) begin
                        next_negative  = 1'b0;
                        next_magnitude = 6'd0;
                    end else if (negative) begin
                        next_magnitude = magnitude - 6'd1;
                    end else begin
                        next_magnitude = magnitude + 6'd1;
                    end
                end
                2'b01: begin
                    next_in_window_once = 1'b0;
                    if (negative && magnitude == FULL_SCALE) begin
                        next_sat       = 1'b1;
                        next_searching = 1'b0;
                    end else if (negative || magnitude == 6'd0) begin
                        next_negative  = 1'b1;
                        next_magnitude = magnitude + 6'd1;
                    end else begin
                        next_magnitude = magnitude - 6'd1;
                    end
                end
                2'b00: begin
                    if (in_window_once) begin
                        next_done      = 1'b1;
                        next_searching = 1'b0;
                    end
                    next_in_window_once = 1'b1;
                end
                default: next_in_window_once = 1'b0;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching      <= 1'b0;
            negative       <= 1'b0;
            magnitude      <= 6'd0;
            in_window_once <= 1'b0;
            done           <= 1'b0;
            sat            <= 1'b0;
            en_n           <= 6'd0;
            en_r           <= 6'd0;
            code           <= 7'd0;
        end else begin
            searching      <= next_searching;
            negative       <= next_negative;
            magnitude      <= next_magnitude;
            in_window_once <= next_in_window_once;
            done           <= next_done;
            sat            <= next_sat;
            en_n           <= next_negative ? next_magnitude : 6'd0;
            en_r           <= next_negative ? 6'd0 : next_magnitude;
            code           <= {next_negative, next_magnitude};
        end
    end

endmodule
