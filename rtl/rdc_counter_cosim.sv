`timescale 1ns / 1ps

// ngspice's d_cosim maps each vector most significant bit first, so the
// instance lists clk first and code[0] last.
module rdc_counter_cosim (
    input  logic [5:0]  din,
    output logic [29:0] dout
);

    logic [23:0] code;
    logic        valid, ovf, gsel, tag_g2;
    logic [1:0]  tag_pos;

    rdc_counter counter (
        .clk    (din[5]),
        .rst_n  (din[4]),
        .nsel   (din[3:2]),
        .dual   (din[1]),
        .osc    (din[0]),
        .code   (code),
        .valid  (valid),
        .ovf    (ovf),
        .gsel   (gsel),
        .tag_g2 (tag_g2),
        .tag_pos(tag_pos)
    );

    assign dout = {ovf, valid, gsel, tag_g2, tag_pos, code};

endmodule
