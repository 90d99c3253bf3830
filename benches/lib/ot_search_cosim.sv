// Bench-only shell for ngspice d_cosim: one input and one output vector.
`timescale 1ns / 1ps
module ot_search_cosim (
    input  logic [13:0] din,
    output logic [20:0] dout
);
    logic [5:0] en_n, en_r;
    logic [6:0] code;
    logic       done, sat;

    ot_search search (
        .clk    (din[13]),
        .rst_n  (din[12]),
        .start  (din[11]),
        .load   (din[10]),
        .code_in(din[9:3]),
        .above  (din[2]),
        .below  (din[1]),
        .bias_ok(din[0]),
        .en_n   (en_n),
        .en_r   (en_r),
        .code   (code),
        .done   (done),
        .sat    (sat)
    );

    assign dout = {en_n, en_r, code, done, sat};
endmodule
