// cal_ctrl random start

`timescale 1ns / 1ps

module tb_cal_ctrl_start;

    localparam real TCLK   = 50.0;
    localparam int  K_DONE = 49;     // done at this clk edge after the reset is released
    localparam real AN0    = 72.0;   // outn detector amplitude at code 0, mV
    localparam real ANSTEP = 1.1;    // per code LSB
    localparam real OSLSB  = 0.4;    // os trim LSB, mV
    localparam real OFF    = 2.9;    // detector pair offset, mV
    localparam int  TARGET = 19;     // code where the paths balance

    localparam logic [15:0] OUT_RST = {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 6'b100000, 5'b10000};

    // en high and por_n low from time zero; every flop of the controller starts at a
    // random value (Verilator --x-initial unique, +verilator+rand+reset+2)
    logic       clk   = 1'b0;
    logic       en    = 1'b1;
    logic       por_n = 1'b0;
    logic       cmp   = 1'b0;
    logic [4:0] code;
    logic [5:0] os;
    logic       det_en, det_clamp, det_rst, cmp_clk, done;

    cal_ctrl dut (
        .clk(clk), .en(en), .por_n(por_n), .cmp(cmp), .code(code), .os(os), .det_en(det_en),
        .det_clamp(det_clamp), .det_rst(det_rst), .cmp_clk(cmp_clk), .done(done)
    );

    wire [15:0] outs = {done, cmp_clk, det_rst, det_clamp, det_en, os, code};

    // Clock from time zero
    always #(TCLK / 2) clk = ~clk;

    // Comparator
    function automatic real diff(input bit released, input int c, input int o);
        return (released ? AN0 + ANSTEP * (TARGET + 0.5) - (AN0 + ANSTEP * c) : 0.0)
               + OFF - OSLSB * (o - 32);
    endfunction

    always @(posedge cmp_clk) cmp <= #2 (diff(det_clamp == 1'b0, int'(code), int'(os)) > 0.0);

    // Checks
    int failures = 0;
    int edges = 0;          // clk rising edges since por_n rose
    logic released = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL t=%0.3f ns: %s", $realtime, what);
    endtask

    always @(posedge clk) begin
        if (released) edges <= edges + 1;
        #1;
        if (!released && outs !== OUT_RST)
            fail($sformatf("outputs %b while por_n is low, not the reset state", outs));
    end

    // The random state at time zero is not a rise: por_n clears it in no time.
    always @(posedge done) begin
        #0.001;
        if ($realtime > 0.01 && edges != K_DONE)
            fail($sformatf("done rose at edge %0d after por_n rose, not %0d", edges, K_DONE));
    end

    initial begin
        $display("start: done %b code %0d os %0d at time zero", done, code, os);
        #1;
        if (outs !== OUT_RST) fail($sformatf("outputs %b at 1 ns, not the reset state", outs));
        #(4 * TCLK + 13.7);
        por_n = 1'b1;
        released = 1'b1;
        #(60 * TCLK);
        if (done !== 1'b1) fail("done did not rise");
        if (code !== 5'(TARGET) || os !== 6'(32 + int'(OFF / OSLSB)))
            fail($sformatf("final code %0d os %0d, expected %0d %0d", code, os, TARGET,
                           32 + int'(OFF / OSLSB)));
        $display("random_start: done at edge %0d after release, code %0d, os %0d", edges, code, os);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
