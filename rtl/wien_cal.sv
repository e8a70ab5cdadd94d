// wien_cal: successive-approximation trim of the wien oscillator against the 32.768 kHz
// reference. Synthesisable SystemVerilog.
//
// For each bit, MSB first, the trial code (bits found so far plus this bit) is applied, the
// oscillator's cycles are counted over 16 reference periods, and the bit is kept while the
// count is above the target of 488 (1.000 MHz x 16 / 32768 Hz). A higher code switches more
// capacitance into both arms, so a kept bit lowers the frequency; the search ends within one
// trim step above 1.000 MHz. The code and done are then latched and the logic idles.
//
// Clock domains. The FSM runs on clk_ref. The 11-bit cycle counter runs on clk_osc (up to
// 2.8 MHz at code 0, fast corner: 16 x 86 = 1376 < 2047) and counts while the window,
// synchronised by two flops into the clk_osc domain, is high. The counter and those two
// flops are cleared asynchronously from a clk_ref flop during the settle period before each
// window, so an oscillator that stops reads zero, never a stale count. The count is read
// one reference period after the window closes, when it has been still for at least 28 us
// (at 0.3 MHz the window's falling edge needs 3 oscillator cycles, 10 us, to arrive).
//
// Search-time ledger, in reference periods from reset release or en rising to done
// (the architecture, section Start-up, duty, accuracy and time budgets: <= 152 periods):
//   < 1    wait for the first reference edge after reset release (or en rising)
//     2    reset and en synchronisers, side by side; the FSM leaves IDLE on the next edge
//     3    reference qualification: settle (the oscillator starts, <= 20 us), one 1-period
//          window, one read period; 11..86 counts accepted, otherwise it is repeated
//   144    8 bits x (1 settle period with the new trial code + 16-period window + 1 read)
//     0    fail check and done at the last read, from the stored count of the last kept
//          trial (the final code's)
//   ---
// < 150    periods = 4.578 ms (tb_calib prints the periods of each run: 149.47 on the model)
//
// fail is set when the final code's count is more than 2% off the target or zero (for a
// final code of 0, from the count of the last trial, code 1, which lies one step below), when
// the qualification window reads outside 11..86 counts eight times in a row, when any
// 16-period window counts fewer than 16 x 11 cycles (the oscillator stopped), or when the
// clk_osc-side watchdog sees no reference edge for 4 x 86 oscillator cycles.
//
// rst_n: asynchronous assert, synchronised release in each domain. en: synchronised into
// clk_ref; while it is low the FSM sits in IDLE with the counter cleared, the code at its
// reset value and done and fail low; the search restarts when en rises again.
//
// Not yet in this logic (listed as open): per-period qualification during the 16-period
// windows (a runt or gap inside a window is not caught), and a window of fewer periods for
// the fail check.

module wien_cal #(
    parameter logic [7:0]  RESET_CODE = 8'd96,   // the tt 1.000 MHz code (bench calib at tt)
    parameter int unsigned TARGET     = 488,     // 1.000 MHz x 16 / 32768 Hz
    parameter int unsigned TOL        = 10,      // 2% of 488, rounded up
    parameter int unsigned QMIN       = 11,      // 0.36 MHz over one reference period
    parameter int unsigned QMAX       = 86,      // 2.8 MHz over one reference period
    parameter int unsigned WD_CYCLES  = 344      // 4 reference periods at 86 cycles
) (
    input  logic       clk_osc,
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    output logic [7:0] code,
    output logic       done,
    output logic       fail
);

    // ---------------------------------------------------------------- clk_ref domain
    logic [1:0] rst_ref_q;
    logic       rst_ref_n;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) rst_ref_q <= 2'b00;
        else        rst_ref_q <= {rst_ref_q[0], 1'b1};
    assign rst_ref_n = rst_ref_q[1];

    logic [1:0] en_ref_q;
    always_ff @(posedge clk_ref or negedge rst_n)   // runs beside the reset synchroniser
        if (!rst_n)     en_ref_q <= 2'b00;
        else            en_ref_q <= {en_ref_q[0], en};
    wire en_ref = en_ref_q[1];

    typedef enum logic [2:0] {
        S_IDLE   = 3'd0,
        S_SETTLE = 3'd1,
        S_WIN    = 3'd2,
        S_READ   = 3'd3,
        S_DONE   = 3'd4
    } state_t;

    state_t      state;
    logic        qual;        // the current measurement is the reference qualification
    logic [2:0]  bitn;        // bit under trial
    logic [3:0]  tcnt;        // periods left in the window
    logic [2:0]  qfail;       // qualification misses in a row
    logic [7:0]  found;       // bits kept so far
    logic [10:0] kept_cnt;    // count of the last kept trial
    logic        any_kept;
    logic        clr;         // clears the clk_osc counter (asynchronous)
    logic        win;         // counting window, clk_ref side
    logic        fail_ref;
    logic [10:0] cnt;         // clk_osc domain, read here only while it is still

    wire [7:0] trial = found | (8'd1 << bitn);
    wire       keep  = cnt > 11'(TARGET);         // still fast: keep the bit
    // Count at the final code: this trial's if kept, else the last kept trial's; with no bit
    // kept (code 0) the trial of code 1, one step below, stands in, so a low count fails too.
    wire [10:0] final_cnt = keep ? cnt : (any_kept ? kept_cnt : cnt);

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state    <= S_IDLE;
            qual     <= 1'b1;
            bitn     <= 3'd7;
            tcnt     <= 4'd0;
            qfail    <= 3'd0;
            found    <= 8'd0;
            kept_cnt <= 11'd0;
            any_kept <= 1'b0;
            code     <= RESET_CODE;
            done     <= 1'b0;
            fail_ref <= 1'b0;
            clr      <= 1'b1;
            win      <= 1'b0;
        end else if (!en_ref) begin
            state    <= S_IDLE;
            qual     <= 1'b1;
            bitn     <= 3'd7;
            tcnt     <= 4'd0;
            qfail    <= 3'd0;
            found    <= 8'd0;
            kept_cnt <= 11'd0;
            any_kept <= 1'b0;
            code     <= RESET_CODE;
            done     <= 1'b0;
            fail_ref <= 1'b0;
            clr      <= 1'b1;
            win      <= 1'b0;
        end else begin
            case (state)
                S_IDLE: begin                       // en has just risen: oscillator starts
                    state <= S_SETTLE;
                    qual  <= 1'b1;
                    clr   <= 1'b1;
                end
                S_SETTLE: begin                     // one period at the applied code
                    state <= S_WIN;
                    clr   <= 1'b0;
                    win   <= 1'b1;
                    tcnt  <= qual ? 4'd0 : 4'd15;   // 1 or 16 periods
                end
                S_WIN: begin
                    if (tcnt == 4'd0) begin
                        state <= S_READ;
                        win   <= 1'b0;
                    end else begin
                        tcnt <= tcnt - 4'd1;
                    end
                end
                S_READ: begin                       // the count has been still for a period
                    clr <= 1'b1;
                    if (qual) begin
                        if (cnt >= 11'(QMIN) && cnt <= 11'(QMAX)) begin
                            qual  <= 1'b0;
                            qfail <= 3'd0;
                            bitn  <= 3'd7;
                            found <= 8'd0;
                            code  <= 8'h80;         // first trial: the MSB
                        end else begin
                            qfail <= qfail + 3'd1;
                            if (qfail == 3'd7) fail_ref <= 1'b1;
                        end
                        state <= S_SETTLE;
                    end else begin
                        // a window far below any legal count: the oscillator stopped
                        if (cnt < 11'(16 * QMIN)) fail_ref <= 1'b1;
                        if (keep) begin
                            found    <= trial;
                            kept_cnt <= cnt;
                            any_kept <= 1'b1;
                        end
                        if (bitn == 3'd0) begin     // last bit: latch code, done, fail
                            state <= S_DONE;
                            done  <= 1'b1;
                            code  <= keep ? trial : found;
                            if (final_cnt == 11'd0 || final_cnt > 11'(TARGET + TOL) ||
                                final_cnt < 11'(TARGET - TOL))
                                fail_ref <= 1'b1;
                        end else begin
                            state <= S_SETTLE;
                            bitn  <= bitn - 3'd1;
                            code  <= (keep ? trial : found) | (8'd1 << (bitn - 3'd1));
                        end
                    end
                end
                S_DONE: begin                       // idle: code and done latched
                    clr <= 1'b1;
                end
                default: begin                      // safe recovery from an illegal state
                    state <= S_IDLE;
                    clr   <= 1'b1;
                    win   <= 1'b0;
                end
            endcase
        end
    end

    // ---------------------------------------------------------------- clk_osc domain
    // Reset: rst_n or en low, asynchronous assert, release synchronised to clk_osc.
    wire arst_osc_n = rst_n & en;
    logic [1:0] rst_osc_q;
    always_ff @(posedge clk_osc or negedge arst_osc_n)
        if (!arst_osc_n) rst_osc_q <= 2'b00;
        else             rst_osc_q <= {rst_osc_q[0], 1'b1};
    wire rst_osc_n = rst_osc_q[1];

    // Window synchroniser and counter, cleared from the clk_ref side.
    logic [1:0] win_q;
    always_ff @(posedge clk_osc or posedge clr)
        if (clr) win_q <= 2'b00;
        else     win_q <= {win_q[0], win};

    always_ff @(posedge clk_osc or posedge clr)
        if (clr)                         cnt <= 11'd0;
        else if (win_q[1] && cnt != 11'h7FF) cnt <= cnt + 11'd1;

    // Watchdog: oscillator cycles since the last reference edge.
    logic [2:0] ref_q;
    logic [8:0] wd;
    logic       fail_wd;
    always_ff @(posedge clk_osc or negedge rst_osc_n) begin
        if (!rst_osc_n) begin
            ref_q   <= 3'b000;
            wd      <= 9'd0;
            fail_wd <= 1'b0;
        end else begin
            ref_q <= {ref_q[1:0], clk_ref};
            if (ref_q[1] && !ref_q[2])       wd <= 9'd0;
            else if (wd != 9'(WD_CYCLES))    wd <= wd + 9'd1;
            else                             fail_wd <= 1'b1;
        end
    end

    assign fail = fail_ref | fail_wd;

endmodule
