// Successive-approximation trim of the wien oscillator against the 32.768 kHz reference.

// SEARCH-TIME LEDGER (reference periods from reset release or en rising to done, at most 152)
//   <1 + 1   reset synchroniser (rst_n and en)
//        4   start, one period skipped, two periods qualified (11..86 counts, within 1/8)
//      144   8 bits x (settle + 16-period window + resync of the last count)
//        1   check of the period after the last window
//        0   fail check from the final code's own window, stored
//   <  151   4.61 ms, clean reference
//   +2..18   each window restarted on a runt or gap (at most 7, then qualification again)
// The fail check uses the count the final code already had in its own qualified 16-period
// window (kept as a pass flag), so it costs no time. A fresh 8-period window would cost 10
// periods, 159.5 in all.

module wien_cal #(
    parameter logic [7:0]  RESET_CODE = 8'd93,   // tt 1.000 MHz code
    parameter int unsigned TARGET     = 488,     // 1.000 MHz x 16 / 32768 Hz
    parameter int unsigned TOL        = 9,       // under 2% of TARGET
    parameter int unsigned QMIN       = 11,      // 0.36 MHz, counts a period
    parameter int unsigned QMAX       = 86,      // 2.8 MHz, counts a period
    parameter int unsigned SLACK      = 2,       // quantisation of two periods
    parameter int unsigned RESTARTS   = 7,       // restarts before qualifying again
    parameter int unsigned WD_CYCLES  = 344      // 4 periods at 86 counts
) (
    input  logic       clk_osc,
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    output logic [7:0] code,
    output logic       done,
    output logic       fail
);

    // EN LOW RESETS BOTH DOMAINS
    // en joins rst_n, so a pulse of any length clears the synchronisers at once.
    wire arst_n = rst_n & en;

    // ---------------------------------------------------------------- CLK_OSC DOMAIN
    logic [1:0] rst_osc_q;
    always_ff @(posedge clk_osc or negedge arst_n)
        if (!arst_n) rst_osc_q <= 2'b00;
        else         rst_osc_q <= {rst_osc_q[0], 1'b1};
    wire rst_osc_n = rst_osc_q[1];

    // cycle counter, Gray copy for the crossing; it stops once done is seen
    logic [1:0]  run_q;
    logic [10:0] count, count_gray;
    wire  [10:0] count_next = count + 11'd1;
    always_ff @(posedge clk_osc or negedge rst_osc_n)
        if (!rst_osc_n) begin
            run_q      <= 2'b00;
            count      <= 11'd0;
            count_gray <= 11'd0;
        end else begin
            run_q <= {run_q[0], !done};
            if (run_q[1]) begin
                count      <= count_next;
                count_gray <= count_next ^ (count_next >> 1);
            end
        end

    // watchdog: oscillator cycles since the last reference edge. Its fail clears at the next
    // edge, because the search goes on by itself once the reference runs.
    logic [2:0] ref_q;
    logic [8:0] wd;
    logic       fail_wd;
    always_ff @(posedge clk_osc or negedge rst_osc_n)
        if (!rst_osc_n) begin
            ref_q   <= 3'b000;
            wd      <= 9'd0;
            fail_wd <= 1'b0;
        end else if (run_q[1]) begin          // idle after done
            ref_q <= {ref_q[1:0], clk_ref};
            if (ref_q[1] && !ref_q[2]) begin
                wd      <= 9'd0;
                fail_wd <= 1'b0;
            end else if (wd != 9'(WD_CYCLES)) begin
                wd <= wd + 9'd1;
            end else begin
                fail_wd <= 1'b1;
            end
        end

    // ---------------------------------------------------------------- CLK_REF DOMAIN
    logic [1:0] rst_ref_q;
    always_ff @(posedge clk_ref or negedge arst_n)
        if (!arst_n) rst_ref_q <= 2'b00;
        else         rst_ref_q <= {rst_ref_q[0], 1'b1};
    wire rst_ref_n = rst_ref_q[1];

    // count synchroniser
    // The count is taken at each rising edge and passed on at the falling edge: the second
    // stage still has half a period to resolve, and the count of a period is ready at the
    // next rising edge instead of one period later.
    logic [10:0] gray_rise, gray_fall, sample_prev;
    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) gray_rise <= 11'd0;
        else            gray_rise <= count_gray;
    always_ff @(negedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) gray_fall <= 11'd0;
        else            gray_fall <= gray_rise;

    logic [10:0] sample;
    for (genvar i = 0; i < 11; i++) begin : gray_to_binary
        assign sample[i] = ^gray_fall[10:i];
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) sample_prev <= 11'd0;
        else            sample_prev <= sample;

    // count of the period that ended at the last rising edge
    wire [10:0] period = sample - sample_prev;

    typedef enum logic [1:0] {
        S_IDLE = 2'd0,
        S_QUAL = 2'd1,
        S_WIN  = 2'd2,
        S_DONE = 2'd3
    } state_t;                 // all four codes legal

    (* fsm_encoding = "none" *)
    state_t      state;
    logic [4:0]  phase;       // search: 0 check, 1 settle, 2 first, 3..17 window
    logic        pending;     // last decision not yet committed
    logic [2:0]  bitn;
    logic [7:0]  found;
    logic [10:0] first;       // the window's first period
    logic [10:0] settle;      // the settle period
    logic [10:0] acc;         // window sum, then the decided count
    logic        kept_ok;     // last kept trial within 2%
    logic        any_kept;
    logic [2:0]  qfail;
    logic [2:0]  restarts;
    logic        fail_ref;    // search ended off target, held until reset
    logic        ref_bad;     // no usable reference yet, cleared once one qualifies

    // PERIOD QUALIFICATION
    // Every period of a window must lie within 1/8 of the first, plus two counts of
    // quantisation. A gap doubles a period, a runt splits one in two, so either is caught
    // from 11 counts a period (0.36 MHz) up.
    wire [10:0] deviation = period > first ? period - first : first - period;
    wire        bad       = deviation > (first >> 3) + 11'(SLACK);
    wire        in_range  = period >= 11'(QMIN) && period <= 11'(QMAX);

    // The settle period is held to the same bound against the first, because a glitch in it
    // moves the window's start by part of a period, which no later period shows.
    wire [10:0] settle_dev = period > settle ? period - settle : settle - period;
    wire        settle_bad = settle_dev > (period >> 3) + 11'(SLACK);

    wire [7:0]  trial     = found | (8'd1 << bitn);
    wire [11:0] sum       = {1'b0, acc} + {1'b0, period};
    wire [10:0] total     = sum[11] ? 11'h7FF : sum[10:0];
    wire        keep_now  = total > 11'(TARGET);      // still fast, keep the bit
    wire        keep      = acc > 11'(TARGET);
    // the final code's count within 2%; code 0 was never measured, code 1 one step below
    // stands in
    wire        acc_ok    = acc >= 11'(TARGET - TOL) && acc <= 11'(TARGET + TOL);
    wire        final_ok  = keep ? acc_ok : (any_kept ? kept_ok : acc_ok);

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state    <= S_IDLE;
            phase    <= 5'd0;
            pending  <= 1'b0;
            bitn     <= 3'd7;
            found    <= 8'd0;
            first    <= 11'd0;
            settle   <= 11'd0;
            acc      <= 11'd0;
            kept_ok  <= 1'b0;
            any_kept <= 1'b0;
            qfail    <= 3'd0;
            restarts <= 3'd0;
            code     <= RESET_CODE;
            done     <= 1'b0;
            fail_ref <= 1'b0;
            ref_bad  <= 1'b0;
        end else begin
            case (state)
                S_IDLE: begin
                    state <= S_QUAL;
                    phase <= 5'd0;
                end

                // REFERENCE QUALIFICATION
                // Two periods in range and within 1/8 of each other start the search. The
                // first count read after reset covers the oscillator's start-up, so it is
                // skipped. A crystal still starting sends runts and gaps, so the search waits
                // here. fail shows after eight bad periods, or once an eighth window restart
                // has sent the search back here, until the reference qualifies.
                S_QUAL: begin
                    if (phase == 5'd0) begin
                        phase <= 5'd1;
                    end else if (phase == 5'd2 && in_range && !bad) begin
                        state    <= S_WIN;
                        phase    <= 5'd0;
                        qfail    <= 3'd0;
                        restarts <= 3'd0;
                        ref_bad  <= 1'b0;
                        bitn     <= 3'd7;
                        found    <= 8'd0;
                        any_kept <= 1'b0;
                        code     <= 8'h80;
                    end else begin
                        // this period opens the next try if it is in range
                        first <= period;
                        phase <= in_range ? 5'd2 : 5'd1;
                        if (phase == 5'd2 || !in_range) begin
                            if (qfail == 3'd7) ref_bad <= 1'b1;
                            else               qfail   <= qfail + 3'd1;
                        end
                    end
                end

                // SEARCH
                S_WIN: begin
                    if ((bad && ((phase == 5'd0 && pending) || phase >= 5'd3)) ||
                        (phase == 5'd2 && settle_bad)) begin
                        // Runt or gap: measure this bit again. The period after the window
                        // is checked too, undoing the decision, because a runt late in the
                        // last period passes that period's own check.
                        pending <= 1'b0;
                        phase   <= phase == 5'd0 ? 5'd0 : 5'd1;
                        code    <= trial;
                        if (restarts == 3'(RESTARTS)) begin
                            // the reference is not clean yet: qualify it again
                            state   <= S_QUAL;
                            phase   <= 5'd1;
                            qfail   <= 3'd0;
                            ref_bad <= 1'b1;
                            code    <= RESET_CODE;
                        end else begin
                            restarts <= restarts + 3'd1;
                        end
                    end else if (phase == 5'd0) begin
                        phase <= 5'd1;
                        if (pending) begin
                            pending <= 1'b0;
                            if (keep) begin
                                found    <= trial;
                                kept_ok  <= acc_ok;
                                any_kept <= 1'b1;
                            end
                            if (acc < 11'(16 * QMIN)) fail_ref <= 1'b1;   // oscillator stopped
                            if (bitn == 3'd0) begin
                                state <= S_DONE;
                                done  <= 1'b1;
                                if (!final_ok) fail_ref <= 1'b1;
                            end else begin
                                bitn <= bitn - 3'd1;
                            end
                        end
                    end else if (phase == 5'd1) begin
                        phase  <= 5'd2;
                        settle <= period;
                    end else if (phase == 5'd2) begin
                        phase <= 5'd3;
                        first <= period;
                        acc   <= period;
                    end else if (phase != 5'd17) begin
                        phase <= phase + 5'd1;
                        acc   <= total;
                    end else begin
                        // last period: decide now, commit after the next period's check
                        phase   <= 5'd0;
                        pending <= 1'b1;
                        acc     <= total;
                        if (bitn == 3'd0) code <= keep_now ? trial : found;
                        else              code <= (keep_now ? trial : found) | (8'd1 << (bitn - 3'd1));
                    end
                end

                S_DONE: ;
            endcase
        end
    end

    // fail_wd stays unsynchronised: with no reference there is no clk_ref edge to carry it
    assign fail = fail_ref | ref_bad | fail_wd;

endmodule
