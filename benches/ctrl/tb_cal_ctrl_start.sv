// cal_ctrl random start

`timescale 1ns / 1ps

module tb_cal_ctrl_start;

    localparam real TCLK   = 50.0;
    localparam int  K_DONE = 49 + 16;  // done at this clk edge after the power-on reset
    localparam real AN0    = 72.0;     // outn detector amplitude at code 0, mV
    localparam real ANSTEP = 1.1;      // per code LSB
    localparam real OSLSB  = 0.4;      // os trim LSB, mV
    localparam real OFF    = 2.9;      // detector pair offset, mV
    localparam int  TARGET = 19;       // code where the paths balance
    localparam real T_POR  = 213.7;    // por_n rises

    localparam logic [15:0] OUT_RST = {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 6'b100000, 5'b10000};

    // en high and por_n low from time zero; every flop of the controller starts at a
    // random value (Verilator --x-initial unique, +verilator+rand+reset+2). Run with
    // --x-initial-edge: a clear held low from power-up is an event only where the
    // initial values are edges from X, as in IEEE event semantics.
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

    // Variants: +clock_late starts the clock 200 ns after por_n rises (nothing clocks
    // the reset in); +en_toggle drops en twice while por_n is low
    bit clock_late, en_toggle;
    bit clk_run;

    initial begin
        clock_late = $test$plusargs("clock_late");
        en_toggle  = $test$plusargs("en_toggle");
        clk_run    = !clock_late;
    end

    always #(TCLK / 2) if (clk_run) clk = ~clk;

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

    always @(posedge clk) if (released) edges <= edges + 1;

    // Reset state at every change while por_n is low, and every 5 ns
    always @(outs) #0.001 if (!released && $realtime > 0.01 && outs !== OUT_RST)
        fail($sformatf("outputs %b while por_n is low, not the reset state", outs));

    initial begin
        #1;
        while (!released) begin
            if (outs !== OUT_RST)
                fail($sformatf("outputs %b while por_n is low, not the reset state", outs));
            #5;
        end
    end

    // The random state at time zero is not a rise: por_n clears it in no time.
    always @(posedge done) begin
        #0.001;
        if ($realtime > 0.01 && edges != K_DONE)
            fail($sformatf("done rose at edge %0d after por_n rose, not %0d", edges, K_DONE));
    end

    initial begin
        $display("start: done %b code %0d os %0d at time zero%s%s", done, code, os,
                 clock_late ? ", clock late" : "", en_toggle ? ", en toggled" : "");
        if (en_toggle) begin
            #57.3 en = 1'b0;
            #31.1 en = 1'b1;
            #40.9 en = 1'b0;
            #12.2 en = 1'b1;
        end
        #(T_POR - $realtime);
        released = 1'b1;
        por_n = 1'b1;
        if (clock_late) #200 clk_run = 1'b1;
        #((K_DONE + 12) * TCLK);
        if (done !== 1'b1) fail("done did not rise");
        if (code !== 5'(TARGET) || os !== 6'(32 + int'(OFF / OSLSB)))
            fail($sformatf("final code %0d os %0d, expected %0d %0d", code, os, TARGET,
                           32 + int'(OFF / OSLSB)));
        $display("done at edge %0d after por_n rose, code %0d, os %0d", edges, code, os);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
