// Reset test of ot_search: every output bit is printed in reset and after its release.
`timescale 1ns / 1ps
module reset_tb;
    localparam int RESET_CLOCKS = 4;
    localparam int RUN_CLOCKS = 48;
    localparam int SETTLE_NS = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start, load, above, below, bias_ok;
    logic [6:0] code_in;
    logic [5:0] en_n, en_r;
    logic [6:0] code;
    logic       done, sat;

    ot_search dut (.*);

    always #500 clk = ~clk;

    task automatic show(input string name, input string stage);
        $display("sample %s %s %b", name, stage, {en_n, en_r, code, done, sat});
    endtask

    // Input levels: START, LOAD, ABOVE, BELOW, BIAS_OK, then CODE_IN for every bit
    task automatic drive(input logic [5:0] levels);
        {start, load, above, below, bias_ok} = levels[5:1];
        code_in = {7{levels[0]}};
    endtask

    // The inputs take one set of levels in reset and another from its release on, and keep
    // them to the end of the phase. The first sample waits SETTLE_NS for the netlist's reset
    // tree.
    task automatic run_phase(input string name, input logic [5:0] in_reset_levels,
                             input logic [5:0] released_levels);
        int in_reset = 0;
        int released = 0;

        $display("phase %s begin", name);
        @(negedge clk);
        drive(in_reset_levels);
        rst_n = 1'b0;
        #(SETTLE_NS) show(name, "reset");
        in_reset++;
        repeat (RESET_CLOCKS) begin
            @(negedge clk) show(name, "reset");
            in_reset++;
        end

        rst_n = 1'b1;
        drive(released_levels);
        repeat (RUN_CLOCKS) begin
            @(negedge clk) show(name, "run");
            released++;
        end
        $display("phase %s end %0d %0d", name, in_reset, released);
    endtask

    // Phase x leaves every input unknown except START and LOAD, which go low at release: an
    // unknown command while BIAS_OK may be high can start a search, so the outputs that follow
    // are rightly unknown. Phase x_bias_low keeps the commands unknown too, with BIAS_OK low,
    // where no command can act, and phase x_code_in runs a search to DONE in the window with
    // CODE_IN unknown. Reset is asserted only after time zero, so that its falling edge is
    // seen.
    initial begin
        #10;
        run_phase("0", 6'b000000, 6'b000000);
        run_phase("1", 6'b111111, 6'b111111);
        run_phase("x", 6'bxxxxxx, 6'b00xxxx);
        run_phase("x_bias_low", 6'bxxxx0x, 6'bxxxx0x);
        run_phase("x_code_in", 6'bxxxxxx, 6'b10001x);
        $display("reset test complete");
        $finish(0);
    end
endmodule
