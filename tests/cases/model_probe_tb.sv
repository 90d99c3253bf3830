// Known-answer probes of orthem_model, for tests/test_model.py
`timescale 1ns / 1ps
module model_probe_tb;
    real t_n, t_r, vout, vref, iref;
    logic [5:0] en_n, en_r;
    logic above, below, bias_ok;

    orthem_model dut (.*);

    task automatic probe(input string name, input real offset, input int side_n, input int side_r);
        en_n = side_n[5:0];
        en_r = side_r[5:0];
        t_n = t_r + offset;
        #20000;
        $display("probe %s %.9f %b %b", name, vout - vref, above, below);
    endtask

    task automatic bias(input string name, input real current);
        iref = current;
        #100;
        $display("bias %s %b %b %b", name, bias_ok, above, below);
    endtask

    initial begin
        t_r = 300.0;
        iref = 5e-6;
        probe("minus", -0.1, 0, 0);
        probe("plus", 0.1, 0, 0);
        probe("trim_r8", 0.0, 0, 8);
        probe("trim_n8", 0.0, 8, 0);
        probe("inside_high", 0.40, 0, 0);
        probe("outside_high", 0.45, 0, 0);
        probe("inside_low", -0.40, 0, 0);
        probe("outside_low", -0.45, 0, 0);
        probe("clip_high", 50.0, 0, 0);
        probe("clip_low", -50.0, 0, 0);

        // one time constant after a 1 K step from a settled zero
        probe("before_step", 0.0, 0, 0);
        t_n = t_r + 1.0;
        #300;
        $display("probe one_tau %.9f %b %b", vout - vref, above, below);
        #20000;
        $display("probe after_step %.9f %b %b", vout - vref, above, below);

        // BIAS_OK around the 2 uA trip, with the output outside the window
        en_r = 6'd0;
        t_n = t_r + 1.0;
        #20000;
        bias("below_trip", 1.9e-6);
        bias("above_trip", 2.1e-6);
        bias("absent", 0.0);
        iref = 5e-6;

        en_r = 6'bx0_0000;
        #100;
        $display("probe unknown %.9f %b %b", vout - vref, above, below);
        $finish;
    end
endmodule
