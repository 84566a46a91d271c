// cal_ctrl_cosim: cal_ctrl with one input vector and one output vector, for ngspice
// d_cosim through Verilator (vlnggen orders separate ports its own way; vectors keep
// the order below).
//
// d_cosim lists a vector's bits MSB first, so the instance reads
//   acal [cmp en clk]
// +     [done cmp_clk det_rst det_clamp det_en os3 os2 os1 os0 c4 c3 c2 c1 c0] ctrl
//
//   din[2]  cmp         dout[13]   done
//   din[1]  en          dout[12]   cmp_clk
//   din[0]  clk         dout[11]   det_rst
//                       dout[10]   det_clamp
//                       dout[9]    det_en
//                       dout[8:5]  os[3:0]
//                       dout[4:0]  code[4:0]
//
// The Verilated model is two-state and d_cosim drops UNKNOWN inputs: drive every
// input from the start of the run (en low from time 0 puts the controller in reset).

module cal_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [13:0] dout
);

    cal_ctrl u_ctrl (
        .clk       (din[0]),
        .en        (din[1]),
        .cmp       (din[2]),
        .code      (dout[4:0]),
        .os        (dout[8:5]),
        .det_en    (dout[9]),
        .det_clamp (dout[10]),
        .det_rst   (dout[11]),
        .cmp_clk   (dout[12]),
        .done      (dout[13])
    );

endmodule
