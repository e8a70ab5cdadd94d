// wien_osc_model: real-number model of the wien oscillator (analog part, wien_top).
//
//   f(code)  = f0 / (1 + U + k U^2),                      frequency against the trim code,
//              U = sum_i code[i] * u[i]                  u_i: bit i's share of the period
//   f(t)     -> f(code) with time constant tau_settle    settling after a code step
//   t_su                                                 enable to the first clock edge
//   idd(code) = idd0 + (idd255 - idd0) * code / 255      supply current while oscillating
//   duty                                                 high time over period
//
// The parameters come from one table per corner, made by the command bench calib from
// transistor transients of wien_top at that corner (codes 0, 2^i and 255), and read from
// the file named by the parameter TABLE or, if that is empty, by the plusarg +table=FILE,
// one "key value" pair a line (lines starting with # are comments):
//   f0_mhz u0 .. u7 k t_su_us tau_settle_us idd0_ua idd255_ua duty_pct
// A missing key or file stops the simulation with an error.
//
// Like wien_top, the clock finishes its high phase when en falls, then stays low.
`timescale 1ns/1ps
module wien_osc_model #(
    parameter TABLE = ""
) (
    input  logic       en,
    input  logic [7:0] code,
    output logic       clk,
    output real        idd_ua
);
    real f0_mhz, k, t_su_us, tau_settle_us, idd0_ua, idd255_ua, duty_pct;
    real u[0:7];

    function automatic real f_of_code(input logic [7:0] c);
        real big_u;
        big_u = 0.0;
        for (int i = 0; i < 8; i++) if (c[i]) big_u = big_u + u[i];
        return f0_mhz / (1.0 + big_u + k * big_u * big_u);
    endfunction

    // Read the table: every key must be there exactly once.
    initial begin : read_table
        reg [8*1024-1:0] fname;
        reg [8*16-1:0] key;
        reg [8*256-1:0] line;
        int fd, n, seen;
        real val;
        seen = 0;
        if (TABLE != "") begin
            fname = TABLE;
        end else if (!$value$plusargs("table=%s", fname)) begin
            $display("wien_osc_model: ERROR no TABLE and no +table=FILE given");
            $fatal(1);
        end
        fd = $fopen(fname, "r");
        if (fd == 0) begin
            $display("wien_osc_model: ERROR cannot open table %0s", fname);
            $fatal(1);
        end
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n > 0 && line[8*(n-1) +: 8] != "#") begin
                n = $sscanf(line, "%s %f", key, val);
                if (n != 2) begin
                    if ($sscanf(line, "%s", key) > 0) begin
                        $display("wien_osc_model: ERROR unreadable line in %0s", fname);
                        $fatal(1);
                    end
                end else begin
                    if (key == "f0_mhz")            begin f0_mhz = val;        seen |= 1 << 0;  end
                    else if (key == "u0")           begin u[0] = val;          seen |= 1 << 1;  end
                    else if (key == "u1")           begin u[1] = val;          seen |= 1 << 2;  end
                    else if (key == "u2")           begin u[2] = val;          seen |= 1 << 3;  end
                    else if (key == "u3")           begin u[3] = val;          seen |= 1 << 4;  end
                    else if (key == "u4")           begin u[4] = val;          seen |= 1 << 5;  end
                    else if (key == "u5")           begin u[5] = val;          seen |= 1 << 6;  end
                    else if (key == "u6")           begin u[6] = val;          seen |= 1 << 7;  end
                    else if (key == "u7")           begin u[7] = val;          seen |= 1 << 8;  end
                    else if (key == "k")            begin k = val;             seen |= 1 << 14; end
                    else if (key == "t_su_us")      begin t_su_us = val;       seen |= 1 << 9;  end
                    else if (key == "tau_settle_us")begin tau_settle_us = val; seen |= 1 << 10; end
                    else if (key == "idd0_ua")      begin idd0_ua = val;       seen |= 1 << 11; end
                    else if (key == "idd255_ua")    begin idd255_ua = val;     seen |= 1 << 12; end
                    else if (key == "duty_pct")     begin duty_pct = val;      seen |= 1 << 13; end
                    else begin
                        $display("wien_osc_model: ERROR unknown key %0s in %0s", key, fname);
                        $fatal(1);
                    end
                end
            end
        end
        $fclose(fd);
        if (seen != 15'h7fff) begin
            $display("wien_osc_model: ERROR table %0s lacks keys (mask %h)", fname, seen);
            $fatal(1);
        end
        if (f0_mhz <= 0.0 || duty_pct <= 0.0 || duty_pct >= 100.0) begin
            $display("wien_osc_model: ERROR table %0s out of range", fname);
            $fatal(1);
        end
    end

    real f_now;   // frequency the model runs at, settling towards f_of_code(code)

    always @(code or en) idd_ua = en ? idd0_ua + (idd255_ua - idd0_ua) * code / 255.0 : 0.0;

    initial clk = 1'b0;
    always begin : run
        real period_ns, a;
        clk = 1'b0;
        wait (en === 1'b1);
        #(t_su_us * 1000.0);
        f_now = f_of_code(code);
        while (en === 1'b1) begin
            period_ns = 1000.0 / f_now;
            clk = 1'b1;
            #(period_ns * duty_pct / 100.0);
            clk = 1'b0;
            #(period_ns * (1.0 - duty_pct / 100.0));
            // first-order settling towards the present code, one step a period
            if (tau_settle_us > 0.0) a = 1.0 - $exp(-period_ns / (tau_settle_us * 1000.0));
            else                     a = 1.0;
            f_now = f_now + (f_of_code(code) - f_now) * a;
        end
    end
endmodule
