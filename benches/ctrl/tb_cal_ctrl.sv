// cal_ctrl self-checking bench

`timescale 1ns / 1ps

module tb_cal_ctrl;

    localparam real TCLK   = 50.0;   // 20 MHz
    localparam real T_DEC  = 2.0;    // comparator decision after cmp_clk rises
    localparam real AN0    = 72.0;   // outn detector amplitude at code 0, mV
    localparam real ANSTEP = 1.1;    // per code LSB (1.2 % of gm_CS at ~90 mV)
    localparam real OSLSB  = 0.4;    // os trim LSB at the comparator input, mV
    localparam int  OS_MID = 32;     // os reset code
    localparam int  K_DONE = 49;     // done at this clk edge after en
    localparam int  K_HOLD = 16;     // extra edges after a power-on reset

    localparam logic [15:0] OUT_RST = {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 6'b100000, 5'b10000};

    // ------------------------------------------------------------------ DUT
    logic       clk = 1'b0;
    logic       en  = 1'b1;
    logic       por_n;          // X until the power-on reset below
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic [5:0] os;
    logic       det_en, det_clamp, det_rst, cmp_clk, done;

    cal_ctrl dut (
        .clk(clk), .en(en), .por_n(por_n), .cmp(cmp), .code(code), .os(os), .det_en(det_en),
        .det_clamp(det_clamp), .det_rst(det_rst), .cmp_clk(cmp_clk), .done(done)
    );

    wire [15:0] outs = {done, cmp_clk, det_rst, det_clamp, det_en, os, code};

    // ---------------------------------------------------------------- clock
    // Edges every TCLK/2 on a fixed grid (rising at 25 + 50*n ns) while clk_run.
    bit clk_run = 1'b1;
    initial begin
        forever begin
            #(TCLK / 2);
            if (clk_run) clk = ~clk;
        end
    end

    // ------------------------------------------------------ bookkeeping
    int failures = 0;
    int checks   = 0;
    int printed  = 0;
    int seed     = 20240611;   // fixed
    string scen  = "start";

    task automatic fail(input string what);
        failures++;
        if (printed < 40) begin
            printed++;
            $display("FAIL [%s] t=%0.3f ns: %s", scen, $realtime, what);
        end
    endtask

    // k: clk rising edges since en and por_n were last both high (0 while either is low);
    // k_hold: the power-on hold, K_HOLD edges where por_n rose with en high and en has
    // stayed high since; none where en rose after por_n
    int k = 0;
    int k_hold = 0;
    always @(posedge en)    if (por_n === 1'b1) k_hold = 0;
    always @(posedge por_n) k_hold = (en === 1'b1) ? K_HOLD : 0;
    always @(posedge clk or negedge en or negedge por_n) begin
        if (!en || !por_n) k <= 0;
        else               k <= k + 1;
    end

    // ------------------------------------------------------------ model
    real off_mv = 0.0;
    real ap_mv  = 0.0;
    int  os_i   = OS_MID;
    int  code_i = 16;

    function automatic real an(input int c);
        return AN0 + ANSTEP * c;
    endfunction

    function automatic real trim(input int o);
        return OSLSB * (o - OS_MID);
    endfunction

    function automatic real diff(input bit released, input int c, input int o);
        return (released ? ap_mv - an(c) : 0.0) + off_mv - trim(o);
    endfunction

    // Ideal SAR answers: the largest code whose decision is 1, or 0 if none.
    function automatic int ideal_os();
        for (int o = 2 * OS_MID - 1; o >= 0; o--) if (diff(1'b0, 0, o) > 0.0) return o;
        return 0;
    endfunction

    function automatic int ideal_code(input int o);
        for (int c = 31; c >= 0; c--) if (diff(1'b1, c, o) > 0.0) return c;
        return 0;
    endfunction

    // Set the model for an offset and a target code; only while en is low.
    task automatic set_model(input real off, input int target);
        off_mv = off;
        os_i   = ideal_os();
        ap_mv  = an(target) + ANSTEP / 2.0 - (off - trim(os_i));
        code_i = ideal_code(os_i);
    endtask

    always @(posedge cmp_clk) begin : comparator
        bit d;
        if (det_en !== 1'b1 || det_rst !== 1'b0) d = $random(seed) & 1;
        else d = diff(det_clamp === 1'b0, int'(code), int'(os)) > 0.0;
        #(T_DEC) cmp = d;
    end

    // ---------------------------------------------------------- checks
    // Expected outputs in the cycle started by the k-th clk rising edge after en rose.
    function automatic logic [15:0] expect_out(input int kk);
        logic [4:0] c;
        logic [5:0] o;
        logic de, cl, rs, ck, dn;
        int b, sub;
        c = 5'b10000; o = 6'b100000;
        de = 1'b0; cl = 1'b1; rs = 1'b1; ck = 1'b0; dn = 1'b0;
        if (kk <= 2) begin
            // sync: reset values
        end else if (kk <= 6) begin                 // start
            de = 1'b1;
            rs = (kk - 3) < 3;
        end else if (kk <= 18) begin                // zero, os bits 5..0
            b   = 5 - (kk - 7) / 2;
            sub = (kk - 7) % 2;
            o   = 6'((os_i & ~((1 << (b + 1)) - 1)) | (1 << b));
            de  = 1'b1; rs = 1'b0;
            ck  = (sub == 1);
        end else if (kk <= 48) begin                // trim, code bits 4..0
            b   = 4 - (kk - 19) / 6;
            sub = (kk - 19) % 6;
            o   = 6'(os_i);
            c   = 5'((code_i & ~((1 << (b + 1)) - 1)) | (1 << b));
            de  = 1'b1;
            cl  = (sub < 2);
            rs  = (sub < 3);
            ck  = (sub == 5);
        end else begin                              // finish
            o = 6'(os_i); c = 5'(code_i);
            cl = 1'b0; rs = 1'b0; dn = 1'b1;
        end
        return {dn, ck, rs, cl, de, o, c};
    endfunction

    task automatic check_outs(input string where);
        logic [15:0] e;
        e = (en === 1'b1 && por_n === 1'b1) ? expect_out(k - k_hold) : OUT_RST;
        checks++;
        if (outs !== e)
            fail($sformatf("%s k=%0d: outputs %b, expected %b", where, k, outs, e));
    endtask

    bit checking = 1'b0;

    // After every rising edge, once the outputs have settled.
    always @(posedge clk) begin
        #1;
        if (checking) check_outs("edge");
    end

    // At once when en or por_n falls (asynchronous clear).
    always @(negedge en) begin
        #0.001;
        if (checking) check_outs("en fall");
    end

    always @(negedge por_n) begin
        #0.001;
        if (checking) check_outs("por_n fall");
    end

    // Registered outputs: a change only at a clk rising edge or an en or por_n falling edge.
    realtime t_clk = -1.0, t_enf = -1.0, t_porf = -1.0;
    always @(posedge clk)   t_clk = $realtime;
    always @(negedge en)    t_enf = $realtime;
    always @(negedge por_n) t_porf = $realtime;
    always @(outs) begin
        if (checking && $realtime != t_clk && $realtime != t_enf && $realtime != t_porf)
            fail($sformatf("output change off a clock edge: %b", outs));
    end

    // Nothing clocked after done.
    always @(posedge dut.gclk) begin
        if (checking && done === 1'b1) fail("gated clock edge while done");
    end

    // Check that done rises at exactly the 49th edge
    realtime t_en_rise = 0.0;
    real dt_min = 1.0e9, dt_max = 0.0;
    int n_done = 0;
    always @(posedge en) t_en_rise = $realtime;
    bit stats_on = 1'b0;   // only where en rises with the clock running
    always @(posedge done) begin : done_edge
        real dt;
        #0.001;
        n_done++;
        dt = $realtime - t_en_rise;
        if (stats_on && dt < dt_min) dt_min = dt;
        if (stats_on && dt > dt_max) dt_max = dt;
        if (k != K_DONE + k_hold)
            fail($sformatf("done at edge %0d, not %0d", k, K_DONE + k_hold));
    end

    // ------------------------------------------------------------ stimulus
    // en changes at phase p (ns) after a clk rising edge, away from the checks.
    task automatic at_phase(input real p);
        @(posedge clk);
        #(p);
    endtask

    // 3 .. 47 ns; the 3.7 ps keeps en's edges off the 25 ns clock grid.
    function automatic real rand_phase();
        return 3.0037 + (($random(seed) & 32'h7fffffff) % 4400) / 100.0;
    endfunction

    // Calibrate from en low to done, then check the result.
    task automatic calibrate(input real off, input int target, input real p);
        set_model(off, target);
        at_phase(p);
        en = 1'b1;
        check_result(60, 5, "final");
    endtask

    task automatic wait_done(input int edges);
        int n;
        n = 0;
        while (done !== 1'b1 && n < edges) begin
            @(posedge clk);
            #2;
            n++;
        end
        if (done !== 1'b1) fail("done did not rise");
    endtask

    // Wait for done, let "after" more edges pass, then check the result against the model.
    task automatic check_result(input int edges, input int after, input string what);
        wait_done(edges);
        repeat (after) @(posedge clk);
        #2;
        if (code !== 5'(code_i) || os !== 6'(os_i))
            fail($sformatf("%s: code %0d os %0d, ideal code %0d os %0d",
                           what, code, os, code_i, os_i));
    endtask

    task automatic en_low(input real p, input real width);
        at_phase(p);
        en = 1'b0;
        #(width);
    endtask

    real offs[9]   = '{-14.1, -12.3, -7.6, -0.4, 0.3, 3.3, 7.2, 11.7, 13.5};
    int  targets[10] = '{-3, 0, 1, 15, 16, 17, 30, 31, 35, 9};
    real widths[5] = '{0.3, 10.0, 30.0, 45.0, 49.0};
    int  pulse_k[16] = '{0, 1, 2, 3, 5, 7, 8, 17, 18, 19, 21, 22, 26, 47, 48, 49};

    initial begin
        // Power-up: power-on reset, released with en low, which stays low through the
        // power-on hold.
        #0.5 por_n = 1'b0;
        #0.5 en = 1'b0;
        #0.001 checking = 1'b1;
        check_outs("power-up");
        #5 por_n = 1'b1;
        repeat (K_HOLD + 3) @(posedge clk);

        stats_on = 1'b1;

        // 1. Offsets by targets, including codes 0 and 31 and beyond both edges.
        foreach (offs[i]) begin
            foreach (targets[j]) begin
                scen = $sformatf("off %0.1f target %0d", offs[i], targets[j]);
                calibrate(offs[i], targets[j], rand_phase());
                en_low(rand_phase(), 60.0 + ($random(seed) & 255));
            end
        end

        // 2. Random offsets and targets (fixed seed).
        for (int n = 0; n < 40; n++) begin
            real off;
            int  t;
            off = (($random(seed) & 32'h7fffffff) % 2800) / 100.0 - 14.0;
            t   = (($random(seed) & 32'h7fffffff) % 38) - 3;
            scen = $sformatf("random %0d: off %0.2f target %0d", n, off, t);
            calibrate(off, t, rand_phase());
            en_low(rand_phase(), 60.0);
        end

        stats_on = 1'b0;

        // 3. Short en pulses mid-calibration, each followed by a full calibration.
        foreach (pulse_k[i]) begin
            foreach (widths[j]) begin
                real p;
                scen = $sformatf("pulse %0.1f ns at k=%0d", widths[j], pulse_k[i]);
                set_model(1.7, 12 + i);
                at_phase(rand_phase());
                en = 1'b1;
                while (k < pulse_k[i]) begin
                    @(posedge clk);
                    #0.5;
                end
                // late in the cycle so that wide pulses cross the next edge
                p = (j % 2) ? 40.0037 : rand_phase();
                #(p);
                en = 1'b0;
                #(widths[j]);
                en = 1'b1;
                if (k != 0) fail("k not cleared");
                check_result(60, 3, "after pulse");
                en_low(rand_phase(), 60.0);
            end
        end

        // 4. Clock stopped after done (high, then low): en toggles, then restart.
        for (int lvl = 1; lvl >= 0; lvl--) begin
            scen = $sformatf("clock stopped %0d after done", lvl);
            calibrate(-2.2, 22, rand_phase());
            // stop the clock at level lvl
            if (lvl) @(posedge clk); else @(negedge clk);
            #1 clk_run = 1'b0;
            #200;
            if (clk !== 1'(lvl)) fail("clock not stopped");
            if (done !== 1'b1) fail("done lost with clock stopped");
            for (int n = 0; n < 4; n++) begin
                #(37.0 + 11 * n) en = 1'b0;           // checked at the fall
                #(5.0 + 20 * n);
                check_outs("en low, clock stopped");
                en = 1'b1;
                #100;
                check_outs("en high, clock stopped");
            end
            // new model while en is low, then restart the clock with en already high
            en = 1'b0;
            #10;
            set_model(4.4, 7 + 10 * lvl);
            en = 1'b1;
            #300;
            check_outs("en high, clock stopped");
            clk_run = 1'b1;
            check_result(60, 100, "after restart");   // nothing may toggle
            en_low(rand_phase(), 60.0);
        end

        // 5. Clock stopped mid-calibration, en low, clock restarted.
        scen = "clock stopped mid-calibration";
        set_model(0.9, 5);
        at_phase(rand_phase());
        en = 1'b1;
        while (k < 23) begin
            @(posedge clk);
            #0.5;
        end
        #1 clk_run = 1'b0;
        #137 en = 1'b0;
        #20 check_outs("en low, clock stopped");
        en = 1'b1;
        #80 clk_run = 1'b1;
        check_result(60, 3, "after mid-calibration stop");

        // 6. Power-on reset low with en high: mid-calibration, after done, and with the
        // clock stopped; each release is followed by a full calibration.
        en_low(rand_phase(), 60.0);
        foreach (pulse_k[i]) begin
            scen = $sformatf("por_n low at k=%0d", pulse_k[i]);
            set_model(-5.3, 3 + i);
            at_phase(rand_phase());
            en = 1'b1;
            while (k < pulse_k[i]) begin
                @(posedge clk);
                #0.5;
            end
            #(rand_phase());
            por_n = 1'b0;
            if (i % 4 == 3) begin
                #1 clk_run = 1'b0;
                #150 check_outs("por_n low, clock stopped");
                clk_run = 1'b1;
            end
            if (i % 4 == 1) en = 1'b0;
            #(widths[i % 5]);
            por_n = 1'b1;
            if (k != 0) fail("k not cleared by por_n");
            // en rises after por_n, where the hold would still run: no hold
            if (i % 4 == 1) begin
                repeat (5 + i % 7) @(posedge clk);
                #(rand_phase()) en = 1'b1;
            end
            // en high through the release, dropped in the middle of the hold: the hold ends
            if (i % 4 == 2) begin
                repeat (5 + i % 7) @(posedge clk);
                #(rand_phase()) en = 1'b0;
                #(widths[(i + 2) % 5]);
                en = 1'b1;
            end
            check_result(60 + K_HOLD, 3, "after por_n");
            en_low(rand_phase(), 60.0);
        end

        // 7. Power-on reset with en low and the clock stopped; en rises before the clock
        // starts again: no hold.
        scen = "por_n released with en low, clock stopped";
        set_model(2.5, 9);
        #1 clk_run = 1'b0;
        por_n = 1'b0;
        #100 por_n = 1'b1;
        #100 en = 1'b1;
        #100 clk_run = 1'b1;
        check_result(60, 3, "after a stopped-clock power-up");

        $display("checks: %0d output checks, %0d calibrations completed", checks, n_done);
        $display("done after en rise: %0.3f to %0.3f ns (edge %0d after en)", dt_min, dt_max, K_DONE);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
