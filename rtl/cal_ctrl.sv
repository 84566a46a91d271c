// cal_ctrl: start-up balance calibration of hydrant-lna.
//
// A successive-approximation controller on the 20 MHz calibration clock. After en
// rises it zeroes the detector-comparator offset (os[3:0]) with the detector gates
// clamped, then searches the CS trim code (code[4:0]) until outp's detector equals
// outn's, then powers the detectors down, raises done and stops its own clock.
// Sequence and reasons: hydrant-lna architecture and budgets, section Calibration;
// enable behaviour: design review, DR7.
//
//   phase   cycles            outputs (registered; values hold for the whole cycle)
//   sync    2                 reset values: the two-flop release of en
//   start   START_CYC         det_en=1, det_clamp=1, det_rst=1 (0 in the last
//                             START_CYC-START_RST cycles)
//   zero    ZERO_CYC per bit  os bits 3..0: det_clamp=1, det_rst=0; trial bit set in
//                             the first cycle, cmp_clk=1 in the last; keep the bit
//                             if cmp=1 at the edge that ends it
//   trim    TRIM_CYC per bit  code bits 4..0: trial set with det_clamp=1, det_rst=1
//                             (TRIM_HOLD cycles), det_rst=0 (TRIM_REL), det_clamp=0
//                             (TRIM_TRACK), strobe with cmp_clk=1 (1); keep the bit
//                             if cmp=1 at the edge that ends the strobe
//   finish  1, then held      det_en=det_clamp=det_rst=cmp_clk=0, done=1; clock gated
//
// With the defaults: 2 + 4 + 4*2 + 5*5 = 39 cycles, done rises at the 40th rising clk
// edge after en rises (the first such edge counts 1), i.e. 39 to 40 periods
// (1.95-2.0 us) after en; the finish cycle is the 40th.
//
// Reset: en low clears every flop at once, clocked or not (asynchronous assert);
// the release goes through a two-flop synchroniser whose output is the asynchronous
// reset of every other flop (synchronous release). Reset values: code=10000,
// os=1000, det_en=0, det_clamp=1, det_rst=1, cmp_clk=0, done=0.
//
// The output flops are stored as their difference from the reset values, so the reset
// state of every flop is 0: a two-state simulator that starts all flops at 0 (the
// Verilated model in d_cosim) starts in reset even if it never sees en fall, and a
// run with en high from time 0 still begins from code=10000, os=1000. Each output
// is a flop or its complement, so still glitch-free.
//
// Clock: one input clock, gated by a latch-based clock gate that closes once done
// is high, so no flop is clocked in reception (20 MHz harmonics fall in band).
// The gate's enable is the done flop, which only en low clears.
//
// cmp is the latched comparator decision (1: outp's detector above outn's plus the
// os trim). It is sampled only at the edge that ends a strobe cycle, where it has
// been stable for most of a period.

module cal_ctrl #(
    parameter int START_CYC  = 4,  // bias and coupling networks settle, holds reset
    parameter int START_RST  = 3,  // start cycles with det_rst=1; the rest release it
    parameter int ZERO_CYC   = 2,  // per os bit: trial, strobe
    parameter int TRIM_HOLD  = 2,  // per code bit: trial, clamped, holds reset (>= 4 bias taus)
    parameter int TRIM_REL   = 1,  // hold reset released, gates still clamped
    parameter int TRIM_TRACK = 1   // gates released, detectors track (20 tone periods)
) (
    input  logic       clk,        // 20 MHz calibration clock
    input  logic       en,         // async: low clears all; rising edge recalibrates
    input  logic       cmp,        // comparator decision, latched on cmp_clk
    output logic [4:0] code,       // trim DAC code
    output logic [3:0] os,         // comparator offset trim
    output logic       det_en,     // detectors powered
    output logic       det_clamp,  // detector gates clamped to their bias
    output logic       det_rst,    // detector holds reset
    output logic       cmp_clk,    // comparator strobe
    output logic       done        // calibration finished
);

    localparam int CODE_BITS = 5;
    localparam int OS_BITS   = 4;
    localparam int TRIM_CYC  = TRIM_HOLD + TRIM_REL + TRIM_TRACK + 1;  // + strobe

    // Cycle counter within a phase or bit: wide enough for the longest one.
    localparam int MAX_CYC = (START_CYC > TRIM_CYC) ?
                             ((START_CYC > ZERO_CYC) ? START_CYC : ZERO_CYC) :
                             ((TRIM_CYC > ZERO_CYC) ? TRIM_CYC : ZERO_CYC);
    localparam int SW = $clog2(MAX_CYC + 1);

    localparam logic [SW-1:0] START_LAST = SW'(START_CYC - 1);
    localparam logic [SW-1:0] START_RSTN = SW'(START_RST);
    localparam logic [SW-1:0] ZERO_LAST  = SW'(ZERO_CYC - 1);
    localparam logic [SW-1:0] TRIM_LAST  = SW'(TRIM_CYC - 1);
    localparam logic [SW-1:0] TRIM_RSTN  = SW'(TRIM_HOLD);
    localparam logic [SW-1:0] TRIM_CLMPN = SW'(TRIM_HOLD + TRIM_REL);

    localparam logic [2:0] OS_MSB   = 3'(OS_BITS - 1);
    localparam logic [2:0] CODE_MSB = 3'(CODE_BITS - 1);

    localparam logic [CODE_BITS-1:0] CODE_RST = 5'b10000;  // mid code, first trial
    localparam logic [OS_BITS-1:0]   OS_RST   = 4'b1000;   // zero trim, first trial

    typedef enum logic [2:0] {SYNC, START, ZERO, TRIM, FINISH} phase_t;

    // ---------------------------------------------------------------- clock gate
    // Latch transparent while clk is low, so the gate's enable changes only then and
    // gclk cannot glitch. Closes after the edge that raises done.
    logic cg_en;
    logic gclk;

    always_latch begin
        if (!clk) cg_en = !done;
    end

    assign gclk = clk & cg_en;

    // ------------------------------------------------------- enable synchroniser
    // en low clears both stages at once; rst_n (the reset of everything else) rises
    // at the second gclk edge after en rises.
    logic en_s1;
    logic rst_n;

    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            en_s1 <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            en_s1 <= 1'b1;
            rst_n <= en_s1;
        end
    end

    // ------------------------------------------------------------ sequencer
    phase_t          ph, ph_n;
    logic [2:0]      bit_q, bit_n;    // bit under trial
    logic [SW-1:0]   cyc_q, cyc_n;    // cycle within the phase or bit
    logic [4:0]      code_n;
    logic [3:0]      os_n;
    logic            det_en_n, det_clamp_n, det_rst_n, cmp_clk_n, done_n;

    // Next state. A decision is taken at the edge that ends a strobe cycle; the same
    // edge sets the next bit's trial (os[3] and code[4] trials are the reset values).
    always_comb begin
        ph_n   = ph;
        bit_n  = bit_q;
        cyc_n  = cyc_q + 1'b1;
        code_n = code;
        os_n   = os;
        case (ph)
            SYNC: begin
                ph_n  = START;
                cyc_n = '0;
            end
            START: begin
                if (cyc_q == START_LAST) begin
                    ph_n  = ZERO;
                    bit_n = OS_MSB;
                    cyc_n = '0;
                end
            end
            ZERO: begin
                if (cyc_q == ZERO_LAST) begin
                    os_n[2'(bit_q)] = cmp;
                    cyc_n = '0;
                    if (bit_q == 3'd0) begin
                        ph_n  = TRIM;
                        bit_n = CODE_MSB;
                    end else begin
                        bit_n = bit_q - 1'b1;
                        os_n[2'(bit_n)] = 1'b1;
                    end
                end
            end
            TRIM: begin
                if (cyc_q == TRIM_LAST) begin
                    code_n[bit_q] = cmp;
                    cyc_n = '0;
                    if (bit_q == 3'd0) begin
                        ph_n = FINISH;
                    end else begin
                        bit_n = bit_q - 1'b1;
                        code_n[bit_n] = 1'b1;
                    end
                end
            end
            FINISH: begin
                cyc_n = cyc_q;  // held; the clock is gated anyway
            end
            default: begin
                ph_n = SYNC;    // unreachable
            end
        endcase
    end

    // Outputs for the cycle that the next edge starts: decoded from the next state
    // and registered, so no output glitches (they drive analog switches).
    always_comb begin
        det_en_n    = 1'b0;
        det_clamp_n = 1'b1;
        det_rst_n   = 1'b1;
        cmp_clk_n   = 1'b0;
        done_n      = 1'b0;
        case (ph_n)
            SYNC: ;                                   // reset values
            START: begin
                det_en_n  = 1'b1;
                det_rst_n = (cyc_n < START_RSTN);
            end
            ZERO: begin
                det_en_n  = 1'b1;
                det_rst_n = 1'b0;
                cmp_clk_n = (cyc_n == ZERO_LAST);
            end
            TRIM: begin
                det_en_n    = 1'b1;
                det_rst_n   = (cyc_n < TRIM_RSTN);
                det_clamp_n = (cyc_n < TRIM_CLMPN);
                cmp_clk_n   = (cyc_n == TRIM_LAST);
            end
            FINISH: begin
                det_clamp_n = 1'b0;
                det_rst_n   = 1'b0;
                done_n      = 1'b1;
            end
            default: ;
        endcase
    end

    // Output register, stored as out ^ OUT_RST (see header): reset is all zeros.
    localparam logic [13:0] OUT_RST = {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, OS_RST, CODE_RST};
    logic [13:0] out_x;

    assign {done, cmp_clk, det_rst, det_clamp, det_en, os, code} = out_x ^ OUT_RST;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            ph    <= SYNC;
            bit_q <= '0;
            cyc_q <= '0;
            out_x <= '0;
        end else begin
            ph    <= ph_n;
            bit_q <= bit_n;
            cyc_q <= cyc_n;
            out_x <= {done_n, cmp_clk_n, det_rst_n, det_clamp_n, det_en_n, os_n, code_n}
                     ^ OUT_RST;
        end
    end

endmodule
