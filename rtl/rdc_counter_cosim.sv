`timescale 1ns / 1ps

// ngspice's d_cosim maps each vector most significant bit first, so the
// instance lists clk first and code[0] last.
module rdc_counter_cosim (
    input  logic [4:0]  din,
    output logic [25:0] dout
);

    logic [23:0] code;
    logic        valid, ovf;

    rdc_counter counter (
        .clk  (din[4]),
        .rst_n(din[3]),
        .nsel (din[2:1]),
        .osc  (din[0]),
        .code (code),
        .valid(valid),
        .ovf  (ovf)
    );

    assign dout = {ovf, valid, code};

endmodule
