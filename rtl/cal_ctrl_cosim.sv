// cal_ctrl for d_cosim

// vlnggen reorders separate ports, so the instance takes one input vector
// [cmp en clk] and one output vector [done cmp_clk det_rst det_clamp det_en os4..os0
// code4..code0], each listed MSB first.
module cal_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [14:0] dout
);

    cal_ctrl u_ctrl (
        .clk       (din[0]),
        .en        (din[1]),
        .cmp       (din[2]),
        .code      (dout[4:0]),
        .os        (dout[9:5]),
        .det_en    (dout[10]),
        .det_clamp (dout[11]),
        .det_rst   (dout[12]),
        .cmp_clk   (dout[13]),
        .done      (dout[14])
    );

endmodule
