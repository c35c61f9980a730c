// Ruftune calibration logic: a 7-bit successive-approximation search of the
// MOSFET-C control code against the replica integrator, then freeze and clock
// gating.
//
//   ruftune_ctrl_core  every register, clocked by the gated clock gclk
//   ruftune_ctrl       synthesis top: the kit's ICG cell and the core
//
// One bit of the search takes 9 gclk cycles; cycle index cyc inside a bit:
//
//   cyc     0    1    2    3    4    5    6    7    8
//   rep_pre 1    1    0    0    0    0    0    0    0   precharge, vc settles
//   rep_run 0    0    1    1    1    1    1    1    1   ramp, N = 6 periods
//   cmp_clk 0    0    0    0    0    0    0    0    1   strobe cycle
//
// Every output is a flip-flop on gclk, so rep_run rises on the edge that
// starts cyc 2 and cmp_clk rises on the edge that starts cyc 8: the ramp is
// six clock periods between two edges of the same clock. rep_run stays high
// through the strobe cycle so that no switch moves while the comparator
// decides (an open integrator's outputs run away); it falls with the next
// precharge. The comparator's SR latch holds its decision, and cmp is
// sampled on the edge that ends the strobe cycle,
// where the next trial bit is set. cmp = 1: the replica output was above zero
// at N T, its time constant is short, vc is high: clear the trial bit.
//
// Cycles from the release of rst_n to the frozen code (edges counted from the
// first one after the release):
//   edges 1, 2   reset and bias_ok synchronisers
//   edge 3       start: rep_en, cmp_en, half = 1, code = 64, bit 6 precharge
//   edge 3+9k    bit 6-k starts (k = 1..6), after bit 7-k was decided
//   edge 66      bit 0 decided: the code freezes, cal_done = 1
//   edge 67      clk_en = 0; the ICG passes no edge after it
// 2 + 7 x 9 + 1 = 66 cycles (budget 80). A retry adds 63.
//
// cal_err: a pass that ends on a railed code (0 or 127), or in which the
// comparator never changed over its 7 decisions, is retried once from code 64.
// (In this search the two conditions coincide: seven clears give 0, seven
// keeps give 127; both are checked so that either fault is named.) If the
// retry ends the same way, cal_err = 1, the retry's code is frozen and
// cal_done rises anyway.
//
// bias_ok falling during the search (before the freeze): the search aborts,
// the replica and comparator are switched off, code returns to 64 with
// half = 0, the retry count is cleared, and the logic waits with everything
// off until bias_ok is high again, then starts a fresh search.
//
// bias_ok rising late: when the logic, out of reset, has seen bias_ok low
// (rst_n released on a supply ramp, or bias lost), it waits 32 cycles after
// bias_ok is high again before it starts. bias_ok rises at 1.46..1.56 V, and
// the supply may still be climbing to 1.62 V or more; the span, pivot and
// vcbuf cells settle after it (vc within 2 mV of its later level 62 us after
// a 1 us supply ramp at ss_cold). On a 100 us ramp with rst_n
// released at 30 us, a search that started at once froze 63 at ss_hot
// against 93 (design review R5). With bias_ok already high at the release,
// the search starts at edge 3 as below. After the
// freeze bias_ok is ignored (the clock is stopped); rst_n restarts everything.
//
// rst_n: asserted asynchronously at any time (also with the clock gated: it
// sets clk_en, so the ICG passes the clock again), released through a
// two-flop synchroniser. bias_ok is asynchronous too and is synchronised by a
// two-flop synchroniser that the raw rst_n clears. cmp is not synchronised:
// the comparator's SR latch settles within the strobe cycle and holds, so cmp
// is stable for most of a clock period before the edge that samples it.

`timescale 1ns/1ps

module ruftune_ctrl_core (
    input  logic       gclk,      // gated clock from the ICG
    input  logic       rst_n,     // asynchronous reset, active low
    input  logic       bias_ok,   // bias reference is up (asynchronous)
    input  logic       cmp,       // comparator decision, held by its SR latch
    output logic [6:0] code,      // DAC code, 64 at reset
    output logic       half,      // DAC half a step low during the search
    output logic       rep_en,    // replica in use (parked while low)
    output logic       rep_pre,   // replica precharge to -Vth
    output logic       rep_run,   // replica ramps
    output logic       cmp_en,    // comparator powered
    output logic       cmp_clk,   // comparator strobe: high = evaluate
    output logic       cal_done,  // code frozen
    output logic       cal_err,   // search railed twice
    output logic       clk_en     // ICG enable: low stops gclk
);

    localparam logic [6:0] CODE_MID  = 7'd64;
    localparam logic [3:0] CYC_RUN   = 4'd2;   // first ramp cycle
    localparam logic [3:0] CYC_STRB  = 4'd8;   // strobe cycle (2 + 6)
    localparam logic [5:0] LATE_WAIT = 6'd32;  // cycles after a late bias_ok

    typedef enum logic [1:0] {
        S_WAIT   = 2'd0,   // out of reset, waiting for bias_ok
        S_SEARCH = 2'd1,   // binary search running
        S_DONE   = 2'd2    // code frozen
    } state_t;

    // ---- synchronisers ----------------------------------------------------
    logic [1:0] rst_sync;
    logic [1:0] bias_sync;
    logic       rst_core_n;
    logic       bias_s;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) bias_sync <= 2'b00;
        else        bias_sync <= {bias_sync[0], bias_ok};
    end

    assign rst_core_n = rst_sync[1];
    assign bias_s     = bias_sync[1];

    // ---- search state ----------------------------------------------------------
    state_t     state;
    logic [2:0] bitn;     // bit under trial, 6 down to 0
    logic [3:0] cyc;      // cycle inside the bit, 0..8
    logic       retry;    // the second pass is running
    logic       seen0;    // the comparator gave a 0 in this pass
    logic       seen1;    // the comparator gave a 1 in this pass
    logic       late;     // bias_ok was seen low out of reset
    logic [5:0] waited;   // cycles with bias_ok high since then

    // Decision at the end of the strobe cycle (used only when cyc == CYC_STRB).
    logic [6:0] trial_mask;
    logic [6:0] code_dec;
    logic       seen0_dec;
    logic       seen1_dec;
    logic       pass_bad;

    assign trial_mask = 7'd1 << bitn;
    assign code_dec   = cmp ? (code & ~trial_mask) : code;
    assign seen0_dec  = seen0 | ~cmp;
    assign seen1_dec  = seen1 |  cmp;
    assign pass_bad   = (code_dec == 7'd0) || (code_dec == 7'd127)
                        || !(seen0_dec && seen1_dec);

    always_ff @(posedge gclk or negedge rst_core_n) begin
        if (!rst_core_n) begin
            state    <= S_WAIT;
            bitn     <= 3'd6;
            cyc      <= 4'd0;
            retry    <= 1'b0;
            seen0    <= 1'b0;
            seen1    <= 1'b0;
            late     <= 1'b0;
            waited   <= 6'd0;
            code     <= CODE_MID;
            half     <= 1'b0;
            rep_en   <= 1'b0;
            rep_pre  <= 1'b0;
            rep_run  <= 1'b0;
            cmp_en   <= 1'b0;
            cmp_clk  <= 1'b0;
            cal_done <= 1'b0;
            cal_err  <= 1'b0;
            clk_en   <= 1'b1;
        end else begin
            case (state)
                S_WAIT: begin
                    if (!bias_s) begin
                        late     <= 1'b1;
                        waited   <= 6'd0;
                    end else if (late && waited != LATE_WAIT) begin
                        waited   <= waited + 6'd1;
                    end else begin
                        // start a pass: MSB trial, precharge
                        state    <= S_SEARCH;
                        rep_en   <= 1'b1;
                        cmp_en   <= 1'b1;
                        half     <= 1'b1;
                        code     <= CODE_MID;
                        bitn     <= 3'd6;
                        cyc      <= 4'd0;
                        retry    <= 1'b0;
                        seen0    <= 1'b0;
                        seen1    <= 1'b0;
                        rep_pre  <= 1'b1;
                    end
                end

                S_SEARCH: begin
                    if (!bias_s) begin
                        // bias lost: abort, everything off, wait
                        state    <= S_WAIT;
                        code     <= CODE_MID;
                        half     <= 1'b0;
                        rep_en   <= 1'b0;
                        rep_pre  <= 1'b0;
                        rep_run  <= 1'b0;
                        cmp_en   <= 1'b0;
                        cmp_clk  <= 1'b0;
                        retry    <= 1'b0;
                    end else if (cyc == CYC_STRB) begin
                        // end of the strobe cycle: take the decision
                        cmp_clk  <= 1'b0;
                        if (bitn != 3'd0) begin
                            // next trial bit, precharge
                            code     <= code_dec | (trial_mask >> 1);
                            bitn     <= bitn - 3'd1;
                            cyc      <= 4'd0;
                            seen0    <= seen0_dec;
                            seen1    <= seen1_dec;
                            rep_pre  <= 1'b1;
                        end else if (pass_bad && !retry) begin
                            // railed or stuck: one retry from code 64
                            code     <= CODE_MID;
                            bitn     <= 3'd6;
                            cyc      <= 4'd0;
                            retry    <= 1'b1;
                            seen0    <= 1'b0;
                            seen1    <= 1'b0;
                            rep_pre  <= 1'b1;
                        end else begin
                            // freeze: the DAC moves up half a step, so the
                            // frozen code is the nearest one
                            state    <= S_DONE;
                            code     <= code_dec;
                            half     <= 1'b0;
                            rep_en   <= 1'b0;
                            rep_pre  <= 1'b0;
                            rep_run  <= 1'b0;
                            cmp_en   <= 1'b0;
                            cal_done <= 1'b1;
                            cal_err  <= pass_bad;
                        end
                    end else begin
                        // precharge and ramp cycles
                        cyc      <= cyc + 4'd1;
                        rep_pre  <= (cyc + 4'd1) <  CYC_RUN;
                        // the ramp goes on through the strobe cycle, so the
                        // replica keeps its feedback while the comparator
                        // decides; the next precharge ends it
                        rep_run  <= (cyc + 4'd1) >= CYC_RUN;
                        cmp_clk  <= (cyc + 4'd1) == CYC_STRB;
                    end
                end

                S_DONE: begin
                    // every output holds; stop the clock after cal_done
                    clk_en <= 1'b0;
                end

                default: begin
                    state <= S_WAIT;
                end
            endcase
        end
    end

endmodule

// Synthesis top: the kit's integrated clock gate (latch on the low phase of
// clk, AND on the high phase) gives glitch-free gating; the core clears
// clk_en one cycle after cal_done and an asserted rst_n sets it again.
module ruftune_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       half,
    output logic       rep_en,
    output logic       rep_pre,
    output logic       rep_run,
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       cal_done,
    output logic       cal_err
);

    logic gclk;
    logic clk_en;

    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .CLK  (clk),
        .GATE (clk_en),
        .GCLK (gclk)
    );

    ruftune_ctrl_core u_core (
        .gclk     (gclk),
        .rst_n    (rst_n),
        .bias_ok  (bias_ok),
        .cmp      (cmp),
        .code     (code),
        .half     (half),
        .rep_en   (rep_en),
        .rep_pre  (rep_pre),
        .rep_run  (rep_run),
        .cmp_en   (cmp_en),
        .cmp_clk  (cmp_clk),
        .cal_done (cal_done),
        .cal_err  (cal_err),
        .clk_en   (clk_en)
    );

endmodule
