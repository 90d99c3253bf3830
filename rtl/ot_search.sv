// Trim search for the Orthem sensor. A sign-magnitude up/down counter steps the trim code
// every four clock periods while the window reports ABOVE or BELOW, until two in-window
// samples in a row set DONE or an end code still outside sets SAT; either one holds the code
// until the next START, LOAD or reset. START, LOAD and BIAS_OK pass the same two-flop
// synchronizer as the comparator inputs, and the commands act on their rising edges, LOAD
// first: LOAD takes CODE_IN as the code and sets DONE, START searches afresh from 0. While
// BIAS_OK is low the step timer sits at zero, the DONE pin reads low and a new command waits
// for its rise, but the code is kept.
module ot_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [6:0] code_in,
    input  logic       above,
    input  logic       below,
    input  logic       bias_ok,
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

    // command synchronizer and edge detect
    logic       start_known, load_known, bias_known;
    logic [6:0] code_known;
    logic [2:0] start_sync, load_sync;
    logic [1:0] bias_sync;
    logic       bias_seen;
    logic [6:0] code_sample;
    logic       start_rise, load_rise;
    logic       stored_negative;
    logic [5:0] stored_magnitude;

    // An unknown START, LOAD, BIAS_OK or CODE_IN bit reads as 0 through these ifs, so that it
    // never reaches the state in simulation. In silicon they are plain wires.
    always_comb begin
        start_known = 1'b0;
        load_known  = 1'b0;
        bias_known  = 1'b0;
        code_known  = 7'd0;
        if (start)   start_known = 1'b1;
        if (load)    load_known  = 1'b1;
        if (bias_ok) bias_known  = 1'b1;
        for (int k = 0; k < 7; k++)
            if (code_in[k]) code_known[k] = 1'b1;
    end

    assign start_rise = start_sync[1] && !start_sync[2];
    assign load_rise  = load_sync[1] && !load_sync[2];
    assign bias_seen  = bias_sync[1];

    // CODE_IN is sampled one clock before LOAD's edge acts, which leaves a clock of margin
    // at either end of its three-period hold.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync  <= 3'b000;
            load_sync   <= 3'b000;
            bias_sync   <= 2'b00;
            code_sample <= 7'd0;
        end else begin
            start_sync  <= {start_sync[1:0], start_known};
            load_sync   <= {load_sync[1:0], load_known};
            bias_sync   <= {bias_sync[0], bias_known};
            code_sample <= code_known;
        end
    end

    // Commands wait here while BIAS_OK is low. A later edge replaces an earlier one, and LOAD
    // wins over a START whose edge comes in the same cycle. CODE_IN is kept from LOAD's edge,
    // since the tester holds it for only three periods.
    logic       pending_load, pending_start;
    logic [6:0] pending_code;
    logic       take_load, take_start;
    logic [6:0] take_code;

    always_comb begin
        take_load  = pending_load;
        take_start = pending_start;
        take_code  = pending_code;
        if (load_rise) begin
            take_load  = 1'b1;
            take_start = 1'b0;
            take_code  = code_sample;
        end else if (start_rise) begin
            take_load  = 1'b0;
            take_start = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending_load  <= 1'b0;
            pending_start <= 1'b0;
            pending_code  <= 7'd0;
        end else begin
            pending_load  <= take_load && !bias_seen;
            pending_start <= take_start && !bias_seen;
            pending_code  <= take_code;
        end
    end

    logic act_load, act_start;

    assign act_load  = take_load && bias_seen;
    assign act_start = take_start && bias_seen;

    assign stored_magnitude = take_code[5:0];
    assign stored_negative  = take_code[6] && (stored_magnitude != 6'd0);

    // Step timer. Every command restarts it and it stays at zero while BIAS_OK is low, so
    // the first decision after either one comes a whole step period later, on a window
    // that has settled with the bias present.
    logic [1:0] phase;
    logic       tick;

    assign tick = (phase == 2'd3) && bias_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                    phase <= 2'd0;
        else if (act_load || act_start || !bias_seen)  phase <= 2'd0;
        else                                           phase <= phase + 2'd1;
    end

    // search state
    logic       searching;
    logic       finished;
    logic       negative;
    logic [5:0] magnitude;
    logic       in_window_once;

    logic       next_negative;
    logic [5:0] next_magnitude;
    logic       next_searching, next_finished, next_sat, next_in_window_once;

    always_comb begin
        next_negative       = negative;
        next_magnitude      = magnitude;
        next_searching      = searching;
        next_finished       = finished;
        next_sat            = sat;
        next_in_window_once = in_window_once;

        if (act_load) begin
            next_negative       = stored_negative;
            next_magnitude      = stored_magnitude;
            next_searching      = 1'b0;
            next_finished       = 1'b1;
            next_sat            = 1'b0;
            next_in_window_once = 1'b0;
        end else if (act_start) begin
            next_negative       = 1'b0;
            next_magnitude      = 6'd0;
            next_searching      = 1'b1;
            next_finished       = 1'b0;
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
                        next_finished  = 1'b1;
                        next_searching = 1'b0;
                    end
                    next_in_window_once = 1'b1;
                end
                // both high, or an unknown sample
                default: next_in_window_once = 1'b0;
            endcase
        end
    end

    // A LOAD can move the code from one sign to the other in a single clock. Each side's
    // enables then wait one clock for the other side's to clear, so the switches break
    // before they make.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching      <= 1'b0;
            negative       <= 1'b0;
            magnitude      <= 6'd0;
            in_window_once <= 1'b0;
            finished       <= 1'b0;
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
            finished       <= next_finished;
            done           <= next_finished && bias_seen;
            sat            <= next_sat;
            en_n           <= (next_negative && en_r == 6'd0) ? next_magnitude : 6'd0;
            en_r           <= (!next_negative && en_n == 6'd0) ? next_magnitude : 6'd0;
            code           <= {next_negative, next_magnitude};
        end
    end

endmodule
