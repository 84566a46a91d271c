// hydrant-lna calibration controller

module cal_ctrl #(
    parameter int START_CYC  = 4,  // bias settles, gates clamped
    parameter int START_RST  = 3,  // start cycles with the holds reset
    parameter int ZERO_CYC   = 2,  // per os bit: trial, strobe
    parameter int TRIM_HOLD  = 2,  // per code bit: trial, gates clamped, holds reset
    parameter int TRIM_REL   = 1,  // gates released, holds still reset
    parameter int TRIM_TRACK = 2,  // holds released, detectors track
    parameter int POR_HOLD   = 16  // after power-on reset with en high, cycles before en is taken
) (
    input  logic       clk,        // 20 MHz calibration clock
    input  logic       en,         // low clears every flop at once
    input  logic       por_n,      // power-on reset: low clears every flop, as en does
    input  logic       cmp,        // 1: outp's detector above outn's
    output logic [4:0] code,       // trim DAC code
    output logic [5:0] os,         // detector offset trim
    output logic       det_en,     // detectors powered
    output logic       det_clamp,  // detector gates clamped to their bias
    output logic       det_rst,    // detector holds reset
    output logic       cmp_clk,    // comparator strobe
    output logic       done        // calibration finished
);

    localparam int CODE_BITS = 5;
    localparam int OS_BITS   = 6;
    localparam int TRIM_CYC  = TRIM_HOLD + TRIM_REL + TRIM_TRACK + 1;

    // Phase cycle counter
    localparam int MAX_CYC = (START_CYC > TRIM_CYC) ?
                             ((START_CYC > ZERO_CYC) ? START_CYC : ZERO_CYC) :
                             ((TRIM_CYC > ZERO_CYC) ? TRIM_CYC : ZERO_CYC);
    localparam int SW = $clog2(MAX_CYC + 1);

    localparam logic [SW-1:0] START_LAST = SW'(START_CYC - 1);
    localparam logic [SW-1:0] START_RSTN = SW'(START_RST);
    localparam logic [SW-1:0] ZERO_LAST  = SW'(ZERO_CYC - 1);
    localparam logic [SW-1:0] TRIM_LAST  = SW'(TRIM_CYC - 1);
    localparam logic [SW-1:0] TRIM_CLMPN = SW'(TRIM_HOLD);
    localparam logic [SW-1:0] TRIM_RSTN  = SW'(TRIM_HOLD + TRIM_REL);

    localparam logic [2:0] OS_MSB   = 3'(OS_BITS - 1);
    localparam logic [2:0] CODE_MSB = 3'(CODE_BITS - 1);

    localparam logic [CODE_BITS-1:0] CODE_RST = 5'b10000;
    localparam logic [OS_BITS-1:0]   OS_RST   = 6'b100000;

    typedef enum logic [2:0] {SYNC, START, ZERO, TRIM, FINISH} phase_t;

    // Clock gate
    // The latch is transparent while clk is low, so gclk cannot glitch; it closes
    // after the edge that raises done, and only en or por_n low opens it again.
    logic cg_en;
    logic gclk;

    always_latch begin
        if (!clk) cg_en = !done;
    end

    assign gclk = clk & cg_en;

    // Power-on hold
    // por_n holds every flop and the clock gate in reset while the supply ramps,
    // whatever en does. If en is high when por_n rises, the hold is armed and POR_HOLD
    // more clock cycles pass before en is taken, so that a supply still ramping after the
    // reset cell's trip point and the bias that follows it have settled before the first
    // zero strobe. en low disarms it at once, so an en that rises after the power-on reset
    // has released is taken at the next edges. A simulator that starts every flop at 0
    // starts disarmed, as on a part powered up long before.
    localparam int PW = $clog2(POR_HOLD + 1);
    localparam logic [PW-1:0] POR_LOAD = PW'(POR_HOLD);

    logic          hold_armed;
    logic [PW-1:0] por_left;
    logic          por_ok;

    // Clocked by the release itself: armed where en is high as por_n rises.
    always_ff @(posedge por_n or negedge en) begin
        if (!en) hold_armed <= 1'b0;
        else     hold_armed <= 1'b1;
    end

    assign por_ok = !hold_armed || (por_left == '0);

    always_ff @(posedge gclk or negedge por_n) begin
        if (!por_n)       por_left <= POR_LOAD;
        else if (!por_ok) por_left <= por_left - 1'b1;
    end

    // Enable synchroniser
    // en or por_n low clears both stages at once; rst_n rises at the second gclk edge
    // after en is high and the power-on hold is over.
    logic arst_n;
    logic en_s1;
    logic rst_n;

    assign arst_n = en & por_n;

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            en_s1 <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            en_s1 <= por_ok;
            rst_n <= en_s1;
        end
    end

    // Sequencer
    phase_t          ph, ph_n;
    logic [2:0]      bit_q, bit_n;
    logic [SW-1:0]   cyc_q, cyc_n;
    logic [4:0]      code_n;
    logic [5:0]      os_n;
    logic            det_en_n, det_clamp_n, det_rst_n, cmp_clk_n, done_n;

    // Decide at the edge that ends a strobe cycle; the same edge sets the next trial.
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
                    os_n[bit_q] = cmp;
                    cyc_n = '0;
                    if (bit_q == 3'd0) begin
                        ph_n  = TRIM;
                        bit_n = CODE_MSB;
                    end else begin
                        bit_n = bit_q - 1'b1;
                        os_n[bit_n] = 1'b1;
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
                cyc_n = cyc_q;
            end
            default: begin
                ph_n = SYNC;
            end
        endcase
    end

    // Decode the next cycle's outputs
    // Registered, so the analog switches never see a glitch.
    always_comb begin
        det_en_n    = 1'b0;
        det_clamp_n = 1'b1;
        det_rst_n   = 1'b1;
        cmp_clk_n   = 1'b0;
        done_n      = 1'b0;
        case (ph_n)
            SYNC: ;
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
                det_clamp_n = (cyc_n < TRIM_CLMPN);
                det_rst_n   = (cyc_n < TRIM_RSTN);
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

    // Output register
    // Each flop stores its output's difference from the reset value, so a simulator
    // that starts every flop at 0 (the Verilated model) starts in reset.
    localparam logic [15:0] OUT_RST = {1'b0, 1'b0, 1'b1, 1'b1, 1'b0, OS_RST, CODE_RST};
    logic [15:0] out_x;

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
