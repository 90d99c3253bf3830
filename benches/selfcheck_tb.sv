// Self-checking testbench: ot_search around the real-number model of the sensor.
`timescale 1ns / 1ps
module selfcheck_tb;
    localparam int SEARCH_CLOCKS = 4 * 80;
    localparam int HOLD_CLOCKS = 60;
    localparam int MOST_CASES = 64;
    localparam int SYNC_CLOCKS = 2;
    localparam int STEP_CLOCKS = 4;
    localparam int RETURN_CLOCKS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [6:0] code_in = 7'd0;
    logic [5:0] en_n, en_r;
    logic [6:0] code;
    logic       done, sat;
    logic       above, below, bias_ok;
    real        t_n, t_r, vout, vref, iref;

    orthem_model sensor (.*);
    ot_search search (.*);

    always #500 clk = ~clk;

    // cases written by benches/selfcheck.py: kind, name, offset in K, lowest and highest code
    string kinds[MOST_CASES];
    string names[MOST_CASES];
    real   offsets[MOST_CASES];
    int    lowest[MOST_CASES];
    int    highest[MOST_CASES];
    int    cases = 0;

    task automatic read_cases();
        int file, fields;
        string kind, name;
        real offset;
        int low, high;

        file = $fopen("selfcheck_cases.txt", "r");
        if (file == 0) $fatal(1, "selfcheck: no selfcheck_cases.txt in the run folder");
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %s %f %d %d\n", kind, name, offset, low, high);
            if (fields == -1) break;
            if (fields != 5) $fatal(1, "selfcheck: case line %0d holds %0d fields, not 5", cases + 1, fields);
            if (cases == MOST_CASES) $fatal(1, "selfcheck: more than %0d cases", MOST_CASES);
            kinds[cases] = kind;
            names[cases] = name;
            offsets[cases] = offset;
            lowest[cases] = low;
            highest[cases] = high;
            cases++;
        end
        $fclose(file);
    endtask

    function automatic int find(input string name);
        for (int k = 0; k < cases; k++)
            if (names[k] == name) return k;
        $fatal(1, "selfcheck: no case named %s", name);
        return 0;
    endfunction

    // counted checks
    int checks_run = 0;
    int checks_passed = 0;

    function automatic int signed_code();
        return code[6] ? -int'(code[5:0]) : int'(code[5:0]);
    endfunction

    function automatic string state();
        return $sformatf("code %0d done %b sat %b en_n %0d en_r %0d above %b below %b vout-vref %.2f mV",
                         signed_code(), done, sat, en_n, en_r, above, below, 1e3 * (vout - vref));
    endfunction

    task automatic check(input bit condition, input string what);
        checks_run++;
        if (condition) begin
            checks_passed++;
            $display("selfcheck: pass: %s", what);
        end else begin
            $display("selfcheck: fail: %s | %s", what, state());
        end
    endtask

    function automatic bit in_window();
        return !above && !below && (vout - vref < sensor.vw) && (vref - vout < sensor.vw);
    endfunction

    function automatic bit code_between(input int index);
        return signed_code() >= lowest[index] && signed_code() <= highest[index];
    endfunction

    // monitors: both trim sides at once, a change of side without a clock at zero, and any
    // unknown output after the first reset
    int both_sides = 0;
    int side_changes = 0;
    int enable_changes = 0;
    int unknown_samples = 0;
    int known_samples = 0;
    bit reset_done = 1'b0;

    always @(en_n or en_r) begin
        enable_changes++;
        if (en_n != 6'd0 && en_r != 6'd0) begin
            both_sides++;
            $display("selfcheck: both sides enabled at %0t ns: en_n %b en_r %b", $time, en_n, en_r);
        end
    end

    // In zero-delay RTL both sides change on the same clock edge, so both are never seen
    // non-zero at one instant even without break-before-make. We compare the registered
    // outputs of each clock with those of the clock before instead.
    logic [5:0] last_en_n = 6'd0, last_en_r = 6'd0;

    always @(negedge clk) begin
        if ((last_en_n != 6'd0 && en_r != 6'd0) || (last_en_r != 6'd0 && en_n != 6'd0)) begin
            side_changes++;
            $display("selfcheck: side changed without a clock at zero at %0t ns: en_n %b to %b, en_r %b to %b",
                     $time, last_en_n, en_n, last_en_r, en_r);
        end
        last_en_n = en_n;
        last_en_r = en_r;
    end

    // Icarus 13 returned true from $isunknown of a concatenation whose bits were all known,
    // so unknown bits are found through the reduction XOR instead.
    always @(negedge clk) if (reset_done) begin
        if ((^{en_n, en_r, code, done, sat}) === 1'bx) unknown_samples++;
        else known_samples++;
    end

    // tester actions, each command held for three clock periods
    task automatic set_offset(input real offset);
        t_n = t_r + offset;
    endtask

    task automatic set_reference(input bit present);
        iref = present ? 5e-6 : 0.0;
    endtask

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

    task automatic finish_search();
        repeat (SEARCH_CLOCKS) begin
            @(posedge clk);
            if (done || sat) break;
        end
        repeat (4) @(posedge clk);
    endtask

    task automatic search_at(input int index);
        set_offset(offsets[index]);
        pulse_start();
        finish_search();
    endtask

    function automatic bit nulled(input int index);
        return done && !sat && code_between(index) && in_window();
    endfunction

    function automatic string where(input int index);
        return $sformatf("%s at %+.3f K (codes %0d to %0d)", names[index], offsets[index], lowest[index],
                         highest[index]);
    endfunction

    int         held_code;
    logic       held_done, held_sat;
    bit         stepped_out;
    string      lag_words;
    int         index;
    int         load_phases[4] = '{1, 250, 500, 999};
    string      held_phases[2] = '{"step_positive", "step_negative"};
    int         clocks, earliest_step, latest_step;

    initial begin
        real ambient;

        read_cases();
        set_reference(1'b1);
        ambient = offsets[find("ambient")];
        t_r = ambient;
        t_n = ambient;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        reset_done = 1'b1;

        // null over the whole offset range and on both sides of both carries
        for (int k = 0; k < cases; k++) begin
            if (kinds[k] != "null") continue;
            search_at(k);
            check(nulled(k), $sformatf("null, %s", where(k)));
        end

        // beyond reach: SAT with DONE low at full scale, then LOAD clears it
        index = find("saturate_positive");
        search_at(index);
        check(sat && !done && signed_code() == 63 && en_r == 63 && en_n == 0,
              $sformatf("SAT, %s", where(index)));
        index = find("saturate_negative");
        search_at(index);
        check(sat && !done && signed_code() == -63 && en_n == 63 && en_r == 0,
              $sformatf("SAT, %s", where(index)));
        pulse_load(7'b0000101);
        repeat (2) @(negedge clk);
        check(done && !sat && signed_code() == 5 && en_r == 5 && en_n == 0, "LOAD of +5 after SAT clears SAT");

        // a +1 K step after DONE: the window sees it, and code, DONE and SAT hold
        foreach (held_phases[k]) begin
            index = find(held_phases[k]);
            search_at(index);
            held_code = signed_code();
            held_done = done;
            held_sat = sat;
            set_offset(offsets[index] + 1.0);
            stepped_out = 1'b0;
            repeat (HOLD_CLOCKS) begin
                @(negedge clk);
                if (above && !below) stepped_out = 1'b1;
            end
            check(stepped_out, $sformatf("+1 K step reaches ABOVE, %s", where(index)));
            check(held_done && !held_sat && done === held_done && sat === held_sat && signed_code() == held_code,
                  $sformatf("code %0d, DONE and SAT held after +1 K step, %s", held_code, where(index)));
        end

        // stored code
        set_offset(0.0);
        pulse_load(7'b0010100);
        repeat (2) @(negedge clk);
        check(done && !sat && signed_code() == 20 && en_r == 20 && en_n == 0, "LOAD of +20");
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(done && !sat && signed_code() == 20 && en_r == 20 && below, "stored +20 holds against BELOW");
        pulse_load(7'b1100101);
        repeat (2) @(negedge clk);
        check(done && !sat && signed_code() == -37 && en_n == 37 && en_r == 0, "LOAD of -37 across the sign");
        pulse_load(7'b1000000);
        repeat (2) @(negedge clk);
        check(done && !sat && code == 7'd0 && en_n == 0 && en_r == 0, "LOAD of -0 reads as 0");

        // LOAD in the middle of a search stops it
        set_offset(offsets[find("restart")]);
        pulse_start();
        repeat (40) @(negedge clk);
        pulse_load(7'b0000101);
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(done && !sat && signed_code() == 5 && en_r == 5, "LOAD of +5 stops a search in progress");

        // START one or two clocks after LOAD runs a real search from code 0
        index = find("after_load");
        for (int lag = 1; lag <= 2; lag++) begin
            set_offset(offsets[index]);
            fork
                pulse_load(7'b1010100);
                begin
                    repeat (lag) @(negedge clk);
                    pulse_start();
                end
            join
            lag_words = lag == 1 ? "one clock" : "two clocks";
            check(!done && !sat && code == 7'd0, $sformatf("START %s after LOAD starts from code 0", lag_words));
            finish_search();
            check(nulled(index), $sformatf("START %s after LOAD nulls, %s", lag_words, where(index)));
        end

        // LOAD and START rising together: LOAD wins and the stored code stays
        fork
            pulse_load(7'b0010110);
            pulse_start();
        join
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(done && !sat && signed_code() == 22 && en_r == 22, "LOAD beats START rising in the same cycle");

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
            repeat (3) @(negedge clk);
            check(done && !sat && signed_code() == -26 && en_n == 26,
                  $sformatf("CODE_IN held three periods is taken, LOAD rising %0d ns after CLK", load_phases[k]));
        end

        // START in the middle of a search restarts it from code 0
        index = find("restart");
        set_offset(offsets[index]);
        pulse_start();
        repeat (40) @(negedge clk);
        pulse_start();
        check(!done && !sat && code == 7'd0, "START during a search restarts from code 0");
        finish_search();
        check(nulled(index), $sformatf("restarted search nulls, %s", where(index)));

        // reset in the middle of a search, then a START
        index = find("after_reset");
        set_offset(offsets[index]);
        pulse_start();
        repeat (40) @(negedge clk);
        #100 rst_n = 1'b0;
        #1;
        check(code == 7'd0 && en_n == 0 && en_r == 0 && !done && !sat, "reset in a search clears every output");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        search_at(index);
        check(nulled(index), $sformatf("START after reset nulls, %s", where(index)));

        // IREF raised with START, BIAS_OK later: the search still runs and ends
        index = find("bias_late");
        set_offset(offsets[index]);
        held_code = signed_code();
        set_reference(1'b0);
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (8) @(negedge clk);
        check(!done && !sat && signed_code() == held_code && !bias_ok,
              $sformatf("START before BIAS_OK waits with DONE low, code %0d kept", held_code));
        set_reference(1'b1);
        finish_search();
        check(nulled(index), $sformatf("START held until BIAS_OK rises nulls, %s", where(index)));

        // LOAD while BIAS_OK is low: taken at its rise, DONE low until then
        held_code = signed_code();
        set_reference(1'b0);
        pulse_load(7'b1011001);
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(!done && signed_code() == held_code, $sformatf("LOAD while BIAS_OK is low waits, code %0d kept", held_code));
        set_reference(1'b1);
        repeat (8) @(negedge clk);
        check(done && !sat && signed_code() == -25 && en_n == 25 && en_r == 0, "LOAD of -25 taken at BIAS_OK's rise");

        // a dip of BIAS_OK after DONE, with the window moved: DONE drops and returns, the code holds
        index = find("bias_dip");
        search_at(index);
        held_code = signed_code();
        held_done = done;
        set_offset(offsets[index] + 3.0);
        set_reference(1'b0);
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(held_done && !done && !sat && signed_code() == held_code,
              $sformatf("BIAS_OK dip after DONE drops DONE and holds code %0d, %s", held_code, where(index)));
        set_reference(1'b1);
        repeat (HOLD_CLOCKS) @(negedge clk);
        check(done && !sat && signed_code() == held_code && above,
              $sformatf("DONE returns with BIAS_OK, code %0d kept and no new search", held_code));

        // BIAS_OK dropped four times in a search, each dip one clock longer than the last so that
        // a free-running step timer would come back at each of its four phases. The first step
        // after each return must wait for the synchronizer and then a whole step period.
        index = find("bias_pause");
        set_offset(offsets[index]);
        pulse_start();
        repeat (24) @(negedge clk);
        earliest_step = RETURN_CLOCKS + 1;
        latest_step = 0;
        for (int dip = 0; dip < 4; dip++) begin
            set_reference(1'b0);
            repeat (12 + dip) @(negedge clk);
            set_reference(1'b1);
            @(posedge bias_ok);
            held_code = signed_code();
            clocks = RETURN_CLOCKS + 1;
            for (int edge_count = 1; edge_count <= RETURN_CLOCKS; edge_count++) begin
                @(posedge clk);
                #1;
                if (signed_code() != held_code) begin
                    clocks = edge_count;
                    break;
                end
            end
            if (clocks < earliest_step) earliest_step = clocks;
            if (clocks > latest_step) latest_step = clocks;
            repeat (2) @(negedge clk);
        end
        check(earliest_step >= SYNC_CLOCKS + STEP_CLOCKS && latest_step <= RETURN_CLOCKS,
              $sformatf("first step after each of four BIAS_OK returns in a search comes %0d to %0d clocks later",
                        earliest_step, latest_step));
        finish_search();
        check(nulled(index), $sformatf("search paused four times by BIAS_OK nulls, %s", where(index)));

        // monitors
        check(both_sides == 0 && enable_changes > 100,
              $sformatf("EN_N and EN_R never both non-zero (%0d changes seen)", enable_changes));
        check(side_changes == 0,
              "EN_N and EN_R never change side without a clock at zero between them");
        check(unknown_samples == 0 && known_samples > 1000,
              $sformatf("no unknown output after reset (%0d samples)", known_samples));

        $display("selfcheck: summary %0d run, %0d passed", checks_run, checks_passed);
        $finish(0);
    end

endmodule
