// cal_ctrl reset test

`timescale 1ns / 1ps

module tb_cal_ctrl_reset;

    logic       clk, en, por_n, cmp;   // X until driven
    logic [4:0] code;
    logic [5:0] os;
    logic       det_en, det_clamp, det_rst, cmp_clk, done;

    cal_ctrl dut (
        .clk(clk), .en(en), .por_n(por_n), .cmp(cmp), .code(code), .os(os), .det_en(det_en),
        .det_clamp(det_clamp), .det_rst(det_rst), .cmp_clk(cmp_clk), .done(done)
    );

    wire [15:0] outs = {done, cmp_clk, det_rst, det_clamp, det_en, os, code};

    logic [15:0] unknown = '0;   // sticky: bits ever X or Z after reset
    int samples = 0;

    task automatic sample();
        samples++;
        for (int i = 0; i < 16; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    // clk through every four-state value, cmp unknown, en held low
    task automatic unknown_clocking(input int cycles);
        for (int n = 0; n < cycles; n++) begin
            cmp = (n % 2) ? 1'bz : 1'bx;
            clk = 1'bx; #5 sample();
            clk = 1'b1; #5 sample();
            clk = 1'bz; #5 sample();
            clk = 1'b0; #5 sample();
            clk = 1'b1; #5 sample();
            clk = 1'bx; #5 sample();
            clk = 1'b0; #5 sample();
        end
    endtask

    initial begin
        // 1. Power-up: everything X, then por_n low with en, clk and cmp still X.
        #10 por_n = 1'b0;
        #0.001 sample();
        #10 sample();
        unknown_clocking(8);

        // 1a. por_n released with en low, clk and cmp still X.
        en = 1'b0;
        #10 por_n = 1'b1;
        #0.001 sample();
        unknown_clocking(8);

        // 2. Mid-calibration: run with defined inputs, then X clock and cmp, en low.
        clk = 1'b0; cmp = 1'b0;
        #10 en = 1'b1;
        for (int n = 0; n < 23; n++) begin
            #25 clk = 1'b1;
            cmp = n[0];
            #25 clk = 1'b0;
        end
        clk = 1'bx; cmp = 1'bx;
        #7 en = 1'b0;
        #0.001 sample();
        unknown_clocking(8);

        // 3. en low while the clock is high and then stuck at X.
        clk = 1'b0; cmp = 1'b1;
        #10 en = 1'b1;
        for (int n = 0; n < 52; n++) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
        end
        #25 clk = 1'b1;
        #5 en = 1'b0;
        #0.001 sample();
        #5 clk = 1'bx;
        #5 sample();
        unknown_clocking(4);

        $display("reset samples: %0d, unknown bits %b", samples, unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
