// Self-checking testbench of wien_cal around the oscillator model.
`timescale 1ns/1ps

module lcase #(
    parameter TABLE               = "",
    parameter NAME                = "",
    parameter int  EXPECT         = 0,      // see CHECKS
    parameter real EN_OFF_AT_US   = -1.0,   // en low at this time
    parameter real EN_OFF_US      = 0.0,    // for this long
    parameter int  EN_PULSE_BIT   = -1,     // 3 us en pulse in this bit's window
    parameter real OSC_DEAD_AT_US = -1.0,   // oscillator stops (0: never starts)
    parameter real REF_STOP_AT_US = -1.0,   // reference stops, low
    parameter real REF_START_AT_US = -1.0,  // reference low until this time
    parameter real REF_RUNT_AT_US = -1.0,   // one runt in the low phase after this time
    parameter real RUNTS_FROM_US  = -1.0,   // a runt in every period from this time
    parameter real RUNTS_UNTIL_US = -1.0,   // and up to this time
    parameter real FAIL_AT_US     = -1.0,   // fail high and done low at this time
    parameter int  GLITCH         = 0,      // 1 runt, 2 gap, 3 notch
    parameter int  GLITCH_BIT     = 7,      // in this bit's window
    parameter int  GLITCH_PERIOD  = 1,      // in this period of it, 1..16 (0 settle)
    parameter real RUNT_DELAY_US  = 17.26   // runt start after the period's rising edge
) (
    output int nfail
);
    localparam real T_REF_NS = 1.0e9 / 32768.0;
    localparam real T_CLEAN_NS = 1000.0 * (REF_START_AT_US > RUNTS_UNTIL_US ? REF_START_AT_US
                                                                         : RUNTS_UNTIL_US);

    logic ref_ideal = 1'b0, runt = 1'b0, gap = 1'b0, notch = 1'b0;
    logic rst_n, en, en_osc, clk_osc, done, fail;
    logic [7:0] code;
    real idd_ua, t_start, t_done;
    wire clk_ref = (ref_ideal | runt) & !gap & !notch;

    wien_osc_model #(.TABLE(TABLE)) osc (.en(en_osc), .code(code), .clk(clk_osc),
                                         .idd_ua(idd_ua));
    wien_cal cal (.clk_osc(clk_osc), .clk_ref(clk_ref), .rst_n(rst_n), .en(en),
                  .code(code), .done(done), .fail(fail));

    // REFERENCE
    initial forever begin
        #(T_REF_NS / 2.0);
        if (REF_STOP_AT_US >= 0.0 && $realtime >= REF_STOP_AT_US * 1000.0) ref_ideal = 1'b0;
        else if ($realtime < REF_START_AT_US * 1000.0) ref_ideal = 1'b0;
        else ref_ideal = ~ref_ideal;
    end

    task automatic one_runt(input real delay_ns);
        #(delay_ns);
        runt = 1'b1;
        #1000.0;
        runt = 1'b0;
    endtask

    initial if (REF_RUNT_AT_US >= 0.0) begin
        #(REF_RUNT_AT_US * 1000.0);
        wait (ref_ideal == 1'b0);
        one_runt(2000.0);
    end

    initial if (RUNTS_FROM_US >= 0.0) begin
        #(RUNTS_FROM_US * 1000.0);
        forever begin
            @(posedge ref_ideal);
            if (RUNTS_UNTIL_US < 0.0 || $realtime < RUNTS_UNTIL_US * 1000.0) one_runt(23000.0);
        end
    end

    // glitch in a window: the trial code goes out one settle period before the window
    function automatic bit is_trial(input logic [7:0] c, input int b);
        return (c & ((9'd1 << (b + 1)) - 9'd1)) == (8'd1 << b);
    endfunction

    initial if (GLITCH != 0) begin
        @(posedge rst_n);
        wait (is_trial(code, GLITCH_BIT));
        repeat (GLITCH_PERIOD) @(posedge ref_ideal);
        if (GLITCH == 1) begin
            one_runt(RUNT_DELAY_US * 1000.0);
        end else if (GLITCH == 3) begin
            // 20 ns low in the high phase: one extra rising edge
            #(RUNT_DELAY_US * 1000.0);
            notch = 1'b1;
            #20.0;
            notch = 1'b0;
        end else begin
            // the rising edge that ends this period goes missing
            #(T_REF_NS / 2.0 + 1000.0);
            gap = 1'b1;
            #(T_REF_NS);
            gap = 1'b0;
        end
    end

    // OSCILLATOR
    always_comb en_osc = en && !(OSC_DEAD_AT_US >= 0.0 && $realtime >= OSC_DEAD_AT_US * 1000.0);
    initial if (OSC_DEAD_AT_US > 0.0) begin
        #(OSC_DEAD_AT_US * 1000.0);
        en_osc = 1'b0;
    end

    always @(posedge done) t_done = $realtime;

    initial if (FAIL_AT_US >= 0.0) begin
        #(FAIL_AT_US * 1000.0);
        check(fail === 1'b1 && done === 1'b0, "fail not shown while the reference is unusable");
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            nfail++;
            $display("case %0s: FAIL %0s (code %0d done %b fail %b)", NAME, what, code, done, fail);
        end
    endtask

    // STIMULUS
    initial begin : stim
        real f, periods;
        bit restarted_by_en;
        nfail = 0;
        t_done = -1.0;
        restarted_by_en = EN_OFF_AT_US >= 0.0 || EN_PULSE_BIT >= 0;
        rst_n = 1'bx;
        en = 1'bx;
        #1.0;
        rst_n = 1'b0;
        en = 1'b0;
        #1000.0;
        rst_n = 1'b1;
        en = 1'b1;
        t_start = $realtime;

        if (EN_OFF_AT_US >= 0.0) begin
            #(EN_OFF_AT_US * 1000.0 - $realtime);
            en = 1'b0;
            #(EN_OFF_US * 1000.0 / 2.0);
            check(done === 1'b0 && fail === 1'b0 && code === cal.RESET_CODE,
                  "outputs not at reset while en is low");
            #(EN_OFF_US * 1000.0 / 2.0);
            en = 1'b1;
            t_start = $realtime;
            t_done = -1.0;
        end

        if (EN_PULSE_BIT >= 0) begin
            // 3 us low in the window's eighth period, between two reference edges
            wait (is_trial(code, EN_PULSE_BIT));
            repeat (8) @(posedge ref_ideal);
            #10000.0;
            en = 1'b0;
            #3000.0;
            en = 1'b1;
            t_start = $realtime;
            t_done = -1.0;
        end

        #(12.0e6 - $realtime);
        f = osc.f_of_code(code);
        periods = (t_done - t_start) / T_REF_NS;

        // CHECKS
        check((^{code, done, fail}) !== 1'bx, "unknown output");
        if (EXPECT == 0 || EXPECT == 4 || EXPECT == 8) begin
            check(done === 1'b1, "not done");
            check(fail === 1'b0, "fail set");
            check(f >= 0.998 && f <= 1.012, $sformatf("lands at %.4f MHz", f));
        end
        case (EXPECT)
            0: check(t_done > 0.0 && periods <= 152.0 && (!restarted_by_en || periods >= 150.0),
                     $sformatf("%.2f reference periods to done", periods));
            // one window restarted: at least one period longer, at most one window more
            4: check(t_done > 0.0 && periods > 151.0 && periods <= 171.0,
                     $sformatf("%.2f reference periods to done, no single restart", periods));
            1: check(done === 1'b1 && fail === 1'b1 && code === 8'd255, "no saturation at 255");
            2: check(done === 1'b1 && fail === 1'b1 && code === 8'd0, "no saturation at 0");
            3: check(fail === 1'b1, "fail not set");
            5: check(done === 1'b0 && fail === 1'b1 && code === cal.RESET_CODE,
                     "not waiting at the reset code with fail set");
            6: check(done === 1'b1 && fail === 1'b0 && code === 8'd255,
                     "no clean saturation at 255 within 2%");
            // from the first clean reference period: one search and one window restart
            8: check(t_done > 0.0 && t_done - T_CLEAN_NS <= T_REF_NS * 170.0,
                     $sformatf("done %.1f us after the reference is clean",
                               (t_done - T_CLEAN_NS) / 1000.0));
            default: check(1'b0, "unknown expectation");
        endcase
        $display("case %0s: code %0d done %b fail %b, %.4f MHz, %.2f periods to done: %0s",
                 NAME, code, done, fail, f, periods, nfail == 0 ? "pass" : "FAIL");
    end
endmodule

module tb_logic;
    localparam string C = "tests/cases/";
    int n[0:33];

    // CORNERS AND RANGE
    lcase #(.TABLE({C, "table_typ.txt"}),     .NAME("typical"))               c0 (n[0]);
    lcase #(.TABLE({C, "table_slow.txt"}),    .NAME("slow"))                  c1 (n[1]);
    lcase #(.TABLE({C, "table_fast.txt"}),    .NAME("fast"))                  c2 (n[2]);
    lcase #(.TABLE({C, "table_toofast.txt"}), .NAME("too_fast"), .EXPECT(1))  c3 (n[3]);
    lcase #(.TABLE({C, "table_tooslow.txt"}), .NAME("too_slow"), .EXPECT(2))  c4 (n[4]);
    lcase #(.TABLE({C, "table_edge_fail.txt"}), .NAME("edge_fail"), .EXPECT(1)) c29 (n[29]);
    lcase #(.TABLE({C, "table_edge_pass.txt"}), .NAME("edge_pass"), .EXPECT(6)) c30 (n[30]);

    // ENABLE
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("en_low_mid_window"),
            .EN_OFF_AT_US(2000.0), .EN_OFF_US(1000.0))                          c5 (n[5]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("en_pulse_short"),
            .EN_OFF_AT_US(1000.0), .EN_OFF_US(10.0))                            c6 (n[6]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("en_pulse_3us_bit5"), .EN_PULSE_BIT(5))          c7 (n[7]);

    // OSCILLATOR AND REFERENCE FAILURES
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("osc_never_starts"), .EXPECT(3),
            .OSC_DEAD_AT_US(0.0))                                               c8 (n[8]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("osc_stops"), .EXPECT(3),
            .OSC_DEAD_AT_US(2000.0))                                            c9 (n[9]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("no_reference"), .EXPECT(3),
            .REF_STOP_AT_US(0.0))                                               c10 (n[10]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("reference_stops"), .EXPECT(3),
            .REF_STOP_AT_US(2000.0))                                            c11 (n[11]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("reference_stops_after_done"),
            .REF_STOP_AT_US(6000.0))                                            c31 (n[31]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("reference_runt"), .EXPECT(4),
            .REF_RUNT_AT_US(1500.0))                                            c12 (n[12]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runts_every_period"), .EXPECT(5),
            .RUNTS_FROM_US(1000.0))                                             c13 (n[13]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("reference_starts_late"), .EXPECT(8),
            .REF_START_AT_US(2000.0), .FAIL_AT_US(1500.0))                      c32 (n[32]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("crystal_start_runts"), .EXPECT(8),
            .RUNTS_FROM_US(0.0), .RUNTS_UNTIL_US(3000.0), .FAIL_AT_US(2900.0))  c33 (n[33]);

    // RUNTS AND GAPS IN A WINDOW
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runt_bit7_early"),  .EXPECT(4),
            .GLITCH(1), .GLITCH_BIT(7), .GLITCH_PERIOD(1))                      c14 (n[14]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runt_bit7_middle"), .EXPECT(4),
            .GLITCH(1), .GLITCH_BIT(7), .GLITCH_PERIOD(8))                      c15 (n[15]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runt_bit7_late"),   .EXPECT(4),
            .GLITCH(1), .GLITCH_BIT(7), .GLITCH_PERIOD(16))                     c16 (n[16]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("gap_bit7_early"),   .EXPECT(4),
            .GLITCH(2), .GLITCH_BIT(7), .GLITCH_PERIOD(1))                      c17 (n[17]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("gap_bit7_middle"),  .EXPECT(4),
            .GLITCH(2), .GLITCH_BIT(7), .GLITCH_PERIOD(8))                      c18 (n[18]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("gap_bit7_late"),    .EXPECT(4),
            .GLITCH(2), .GLITCH_BIT(7), .GLITCH_PERIOD(16))                     c19 (n[19]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runt_bit2_early"),  .EXPECT(4),
            .GLITCH(1), .GLITCH_BIT(2), .GLITCH_PERIOD(1))                      c20 (n[20]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runt_bit2_middle"), .EXPECT(4),
            .GLITCH(1), .GLITCH_BIT(2), .GLITCH_PERIOD(8))                      c21 (n[21]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runt_bit2_late"),   .EXPECT(4),
            .GLITCH(1), .GLITCH_BIT(2), .GLITCH_PERIOD(16))                     c22 (n[22]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("gap_bit2_early"),   .EXPECT(4),
            .GLITCH(2), .GLITCH_BIT(2), .GLITCH_PERIOD(1))                      c23 (n[23]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("gap_bit2_middle"),  .EXPECT(4),
            .GLITCH(2), .GLITCH_BIT(2), .GLITCH_PERIOD(8))                      c24 (n[24]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("gap_bit2_late"),    .EXPECT(4),
            .GLITCH(2), .GLITCH_BIT(2), .GLITCH_PERIOD(16))                     c25 (n[25]);
    // a runt 2.5 us before the window's last edge passes the window's own check
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("runt_bit2_last_edge"), .EXPECT(4),
            .GLITCH(1), .GLITCH_BIT(2), .GLITCH_PERIOD(16), .RUNT_DELAY_US(28.0)) c26 (n[26]);
    // a notch in the settle period moves the window's start by part of a period
    lcase #(.TABLE({C, "table_slow.txt"}), .NAME("notch_settle_bit1"), .EXPECT(4),
            .GLITCH(3), .GLITCH_BIT(1), .GLITCH_PERIOD(0), .RUNT_DELAY_US(4.7))  c27 (n[27]);
    lcase #(.TABLE({C, "table_typ.txt"}), .NAME("notch_settle_bit2"), .EXPECT(4),
            .GLITCH(3), .GLITCH_BIT(2), .GLITCH_PERIOD(0), .RUNT_DELAY_US(4.7))  c28 (n[28]);

    initial begin
        int total;
        #(12.0e6 + 10.0);
        total = 0;
        foreach (n[i]) total += n[i];
        $display("periods_typ = %.3f", (c0.t_done - c0.t_start) / c0.T_REF_NS);
        $display("failures = %0d", total);
        $finish;
    end
endmodule
