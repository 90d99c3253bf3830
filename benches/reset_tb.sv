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

    // A known level stays on the inputs after release too. An unknown one is taken to 0 at
    // release, because on the gate netlist an input held at x reaches the state through any
    // synchronizer; the x phase then shows that nothing unknown from the reset period is left
    // in the state. The first sample waits SETTLE_NS for the netlist's reset tree.
    task automatic run_phase(input string name, input logic level);
        int in_reset = 0;
        int released = 0;

        $display("phase %s begin", name);
        @(negedge clk);
        {start, load, above, below, bias_ok} = {5{level}};
        code_in = {7{level}};
        rst_n = 1'b0;
        #(SETTLE_NS) show(name, "reset");
        in_reset++;
        repeat (RESET_CLOCKS) begin
            @(negedge clk) show(name, "reset");
            in_reset++;
        end

        rst_n = 1'b1;
        if (level === 1'bx) begin
            {start, load, above, below, bias_ok} = 5'b00000;
            code_in = 7'd0;
        end
        repeat (RUN_CLOCKS) begin
            @(negedge clk) show(name, "run");
            released++;
        end
        $display("phase %s end %0d %0d", name, in_reset, released);
    endtask

    // reset is asserted only after time zero, so that its falling edge is seen
    initial begin
        #10;
        run_phase("0", 1'b0);
        run_phase("1", 1'b1);
        run_phase("x", 1'bx);
        $display("reset test complete");
        $finish(0);
    end
endmodule
