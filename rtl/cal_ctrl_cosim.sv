// cal_ctrl for d_cosim

// vlnggen reorders separate ports, so the instance takes one input vector
// [por_n cmp en clk] and one output vector [done cmp_clk det_rst det_clamp det_en
// os5..os0 code4..code0], each listed MSB first.
module cal_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [15:0] dout
);

    cal_ctrl u_ctrl (
        .clk       (din[0]),
        .en        (din[1]),
        .cmp       (din[2]),
        .por_n     (din[3]),
        .code      (dout[4:0]),
        .os        (dout[10:5]),
        .det_en    (dout[11]),
        .det_clamp (dout[12]),
        .det_rst   (dout[13]),
        .cmp_clk   (dout[14]),
        .done      (dout[15])
    );

endmodule
