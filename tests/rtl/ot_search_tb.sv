// Self-checking Icarus bench of ot_search against a behavioural window.
`timescale 1ns / 1ps
module ot_search_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       above, below;
    logic [5:0] en_n, en_r;
    logic [6:0] code;
    logic       done, sat;

    int errors = 0;
    int checks = 0;

    ot_search dut (.*);

    always #500 clk = ~clk;

    // behavioural window: offset in trim units against the signed code
    int offset = 0;
    logic force_inputs = 1'b0;

    function automatic int signed_code();
        return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
    endfunction

    always_comb begin
        if (!force_inputs) begin
            above = (offset - signed_code()) > 0;
            below = (offset - signed_code()) < 0;
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %s: code=%b done=%b sat=%b en_n=%b en_r=%b", what, code, done, sat, en_n, en_r);
        end
    endtask

    task automatic run_search(input int target);
        offset = target;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (4 * 80) begin
            @(posedge clk);
            if (done || sat) break;
        end
        repeat (2) @(posedge clk);
    endtask

    // both sides never enabled, code never unknown
    always @(posedge clk) if (rst_n) begin
        if ((en_n != 0) && (en_r != 0)) begin
            errors++;
            $display("FAIL both sides enabled at %0t", $time);
        end
        if ($isunknown({en_n, en_r, code, done, sat})) begin
            errors++;
            $display("FAIL unknown output at %0t", $time);
        end
    end

    initial begin
        repeat (3) @(posedge clk);
        check(!$isunknown({en_n, en_r, code, done, sat}) && code == 0 && !done && !sat, "outputs after reset");
        @(negedge clk) rst_n = 1'b1;

        // null across the 31/32 carry, both signs
        run_search(27);
        check(done && !sat && signed_code() == 27 && en_r == 27 && en_n == 0, "null at +27");
        run_search(-39);
        check(done && !sat && signed_code() == -39 && en_n == 39 && en_r == 0, "null at -39");
        run_search(32);
        check(done && signed_code() == 32, "null at +32");
        run_search(0);
        check(done && signed_code() == 0 && en_n == 0 && en_r == 0, "null at 0");

        // DONE is sticky: the window moves after DONE and the code holds
        run_search(12);
        check(done && signed_code() == 12, "null at +12");
        offset = 14;
        repeat (40) @(posedge clk);
        check(done && signed_code() == 12, "code holds on ABOVE after DONE");
        offset = 3;
        repeat (40) @(posedge clk);
        check(done && signed_code() == 12, "code holds on BELOW after DONE");

        // out of reach on either side
        run_search(70);
        check(sat && !done && signed_code() == 63 && en_r == 63, "SAT at +63");
        repeat (40) @(posedge clk);
        check(sat && !done && signed_code() == 63, "SAT holds");
        run_search(-70);
        check(sat && !done && signed_code() == -63 && en_n == 63, "SAT at -63");

        // unknown and contradictory window inputs
        force_inputs = 1'b1;
        above = 1'bx;
        below = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (40) @(posedge clk);
        check(!$isunknown(code) && signed_code() == 0 && !done, "x on ABOVE holds the code");
        above = 1'b1;
        below = 1'b1;
        repeat (40) @(posedge clk);
        check(signed_code() == 0 && !done, "both inputs high hold the code");
        fork
            repeat (200) begin
                @(posedge clk);
                #1 above = ~above;
                #2 below = ~below;
            end
            repeat (200) begin
                @(posedge clk);
                #0.5 above = 1'bx;
                #1 above = 1'b0;
            end
        join
        check(!$isunknown({code, en_n, en_r, done, sat}), "toggling at the sampling edge keeps the state known");
        force_inputs = 1'b0;

        // reset in the middle of a search
        offset = 40;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (30) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        #1 check(code == 0 && en_n == 0 && en_r == 0 && !done && !sat, "asynchronous reset clears the outputs");
        @(negedge clk) rst_n = 1'b1;

        $display("%0d passed, %0d failed", checks - errors, errors);
        $finish;
    end
endmodule
