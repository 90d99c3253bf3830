// Self-checking Icarus bench of ot_search against a behavioural window.
`timescale 1ns / 1ps
module ot_search_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [6:0] code_in = 7'd0;
    logic       above, below;
    logic       bias_ok = 1'b1;
    logic [5:0] en_n, en_r;
    logic [6:0] code;
    logic       done, sat;

    int errors = 0;
    int checks = 0;

    ot_search dut (.*);

    always #500 clk = ~clk;

    // behavioural window: offset in trim units against the signed code
    int offset = 0;
    int held;
    logic force_inputs = 1'b0;
    int load_phases[] = '{1, 250, 500, 999};

    function automatic int signed_code();
        return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
    endfunction

    always_comb begin
        if (!force_inputs) begin
            above = (offset - signed_code()) > 0;
            below = (offset - signed_code()) < 0;
        end
    end

    // Icarus 13 returned true from $isunknown of a concatenation whose bits were all known,
    // so unknown bits are found through the reduction XOR instead.
    function automatic bit known(input logic [20:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %s: code=%b done=%b sat=%b en_n=%b en_r=%b", what, code, done, sat, en_n, en_r);
        end
    endtask

    // commands are held for three clock periods
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic pulse_load(input logic [6:0] value);
        @(negedge clk);
        load = 1'b1;
        code_in = value;
        repeat (3) @(negedge clk);
        load = 1'b0;
        code_in = 7'd0;
    endtask

    task automatic wait_search();
        repeat (4 * 80) begin
            @(posedge clk);
            if (done || sat) break;
        end
        repeat (2) @(posedge clk);
    endtask

    task automatic run_search(input int target);
        offset = target;
        pulse_start();
        wait_search();
    endtask

    // both sides never enabled, not even from one clock to the next, code never unknown
    logic [5:0] last_en_n = 6'd0, last_en_r = 6'd0;

    always @(posedge clk) if (rst_n) begin
        if ((en_n != 0) && (en_r != 0)) begin
            errors++;
            $display("FAIL both sides enabled at %0t", $time);
        end
        if ((last_en_n != 0 && en_r != 0) || (last_en_r != 0 && en_n != 0)) begin
            errors++;
            $display("FAIL enables changed side without a clock at zero at %0t", $time);
        end
        last_en_n = en_n;
        last_en_r = en_r;
        if (!known({en_n, en_r, code, done, sat})) begin
            errors++;
            $display("FAIL unknown output at %0t", $time);
        end
    end

    initial begin
        repeat (3) @(posedge clk);
        check(known({en_n, en_r, code, done, sat}) && code == 0 && !done && !sat, "outputs after reset");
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
        pulse_start();
        repeat (40) @(posedge clk);
        check(known({14'd0, code}) && signed_code() == 0 && !done, "x on ABOVE holds the code");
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
        check(known({en_n, en_r, code, done, sat}), "toggling at the sampling edge keeps the state known");
        force_inputs = 1'b0;

        // stored code: taken, DONE set, and held against the window
        offset = 40;
        pulse_load(7'b0010100);
        check(done && !sat && signed_code() == 20 && en_r == 20 && en_n == 0, "LOAD of +20");
        repeat (40) @(posedge clk);
        check(done && signed_code() == 20 && en_r == 20, "loaded code holds on ABOVE");
        pulse_load(7'b1000000);
        check(done && code == 7'd0 && en_n == 0 && en_r == 0, "LOAD of -0 reads as 0");

        // across the sign, then out of SAT
        pulse_load(7'b0010100);
        pulse_load(7'b1001111);
        repeat (2) @(posedge clk);
        check(done && signed_code() == -15 && en_n == 15 && en_r == 0, "LOAD from +20 to -15");
        run_search(-70);
        check(sat && !done, "SAT before LOAD");
        pulse_load(7'b0000111);
        repeat (2) @(posedge clk);
        check(done && !sat && signed_code() == 7 && en_r == 7, "LOAD clears SAT");

        // LOAD stops a search in progress
        offset = 40;
        pulse_start();
        repeat (30) @(posedge clk);
        pulse_load(7'b0000101);
        repeat (40) @(posedge clk);
        check(done && !sat && signed_code() == 5, "LOAD stops a search");

        // a START after LOAD searches afresh from code 0
        run_search(-9);
        check(done && signed_code() == -9, "START after LOAD nulls at -9");

        // LOAD and START rising together: LOAD wins and the stored code stays
        offset = 30;
        fork
            pulse_load(7'b0010110);
            pulse_start();
        join
        repeat (40) @(posedge clk);
        check(done && !sat && signed_code() == 22, "LOAD beats START in the same cycle");

        // START one and two clocks after LOAD runs a real search
        for (int lag = 1; lag <= 2; lag++) begin
            offset = -11;
            fork
                pulse_load(7'b0010100);
                begin
                    repeat (lag) @(negedge clk);
                    pulse_start();
                end
            join
            check(!done && signed_code() == 0, $sformatf("START %0d clocks after LOAD starts from 0", lag));
            repeat (4 * 80) begin
                @(posedge clk);
                if (done || sat) break;
            end
            check(done && signed_code() == -11, $sformatf("START %0d clocks after LOAD nulls at -11", lag));
        end

        // CODE_IN valid only for three periods from LOAD's rise, at any phase of CLK
        foreach (load_phases[k]) begin
            pulse_load(7'd0);
            @(posedge clk);
            #(load_phases[k]);
            load = 1'b1;
            code_in = 7'b1011010;
            #3000 code_in = 7'b0100101;
            #2000 load = 1'b0;
            code_in = 7'd0;
            repeat (2) @(posedge clk);
            check(done && signed_code() == -26 && en_n == 26,
                  $sformatf("CODE_IN taken with LOAD %0d ns after CLK", load_phases[k]));
        end

        // unknown LOAD and CODE_IN
        pulse_load(7'b0000011);
        load = 1'bx;
        code_in = 7'bx;
        repeat (20) @(posedge clk);
        load = 1'b0;
        code_in = 7'd0;
        repeat (4) @(posedge clk);
        check(known({en_n, en_r, code, done, sat}) && done && signed_code() == 3,
              "x on LOAD and CODE_IN holds the code");

        // reset wins over LOAD
        @(negedge clk) begin
            rst_n = 1'b0;
            load = 1'b1;
            code_in = 7'b0011111;
        end
        repeat (5) @(negedge clk);
        check(code == 0 && en_n == 0 && en_r == 0 && !done && !sat, "reset holds the outputs against LOAD");
        load = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (6) @(negedge clk);
        check(code == 0 && !done && !sat, "a LOAD dropped in reset is not taken");

        // reset in the middle of a search
        offset = 40;
        pulse_start();
        repeat (30) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        #1 check(code == 0 && en_n == 0 && en_r == 0 && !done && !sat, "asynchronous reset clears the outputs");
        @(negedge clk) rst_n = 1'b1;
        run_search(17);
        check(done && signed_code() == 17, "START after reset nulls at +17");

        // BIAS_OK low: START is held and acted on at its rise
        @(negedge clk) bias_ok = 1'b0;
        offset = -21;
        pulse_start();
        repeat (40) @(posedge clk);
        check(!done && signed_code() == 17, "START while BIAS_OK is low waits");
        @(negedge clk) bias_ok = 1'b1;
        wait_search();
        check(done && !sat && signed_code() == -21, "START held over BIAS_OK low nulls at -21 after its rise");

        // LOAD while BIAS_OK is low: DONE low and the code unchanged until the rise
        @(negedge clk) bias_ok = 1'b0;
        repeat (4) @(posedge clk);
        check(!done && signed_code() == -21, "DONE falls with BIAS_OK and the code holds");
        pulse_load(7'b0001001);
        repeat (20) @(posedge clk);
        check(!done && signed_code() == -21, "LOAD while BIAS_OK is low waits");
        @(negedge clk) bias_ok = 1'b1;
        repeat (6) @(posedge clk);
        check(done && !sat && signed_code() == 9 && en_r == 9, "LOAD held over BIAS_OK low is taken at its rise");

        // a dip after DONE keeps the code and starts no search
        offset = 30;
        @(negedge clk) bias_ok = 1'b0;
        repeat (30) @(posedge clk);
        check(!done && signed_code() == 9, "BIAS_OK dip after DONE: DONE low, code held");
        @(negedge clk) bias_ok = 1'b1;
        repeat (40) @(posedge clk);
        check(done && signed_code() == 9, "BIAS_OK back: DONE returns with the code, no new search");

        // a dip in the middle of a search pauses it
        offset = 25;
        pulse_start();
        repeat (30) @(posedge clk);
        @(negedge clk) bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        held = signed_code();
        repeat (40) @(posedge clk);
        check(!done && signed_code() == held && held > 0 && held < 25, "BIAS_OK dip pauses a search");
        @(negedge clk) bias_ok = 1'b1;
        wait_search();
        check(done && signed_code() == 25, "paused search resumes and nulls at +25");

        // an unknown BIAS_OK reads as low
        @(negedge clk) bias_ok = 1'bx;
        repeat (10) @(posedge clk);
        check(known({en_n, en_r, code, done, sat}) && !done && signed_code() == 25, "x on BIAS_OK holds DONE low");
        @(negedge clk) bias_ok = 1'b1;
        repeat (4) @(posedge clk);
        check(done && signed_code() == 25, "DONE returns after x on BIAS_OK");

        // reset drops a command that waits on BIAS_OK
        @(negedge clk) bias_ok = 1'b0;
        pulse_load(7'b1000111);
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) bias_ok = 1'b1;
        repeat (10) @(posedge clk);
        check(code == 0 && !done && !sat, "reset drops a LOAD held over BIAS_OK low");

        $display("%0d passed, %0d failed", checks - errors, errors);
        $finish;
    end
endmodule
