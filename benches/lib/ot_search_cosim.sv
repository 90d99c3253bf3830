// Bench-only shell for ngspice d_cosim: one input and one output vector.
`timescale 1ns / 1ps
module ot_search_cosim (
    input  logic [12:0] din,
    output logic [20:0] dout
);
    logic [5:0] en_n, en_r;
    logic [6:0] code;
    logic       done, sat;

    ot_search search (
        .clk    (din[12]),
        .rst_n  (din[11]),
        .start  (din[10]),
        .load   (din[9]),
        .code_in(din[8:2]),
        .above  (din[1]),
        .below  (din[0]),
        .en_n   (en_n),
        .en_r   (en_r),
        .code   (code),
        .done   (done),
        .sat    (sat)
    );

    assign dout = {en_n, en_r, code, done, sat};
endmodule
