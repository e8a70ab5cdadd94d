// wien_cal as ngspice's d_cosim runs it, with a monitor of what the logic sees and drives.
`timescale 1ns/1ps
module wien_cal_cosim (
    input  logic       clk_osc,
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       en,
    input  logic [7:0] pins,      // CODE7..CODE0 at the IP, read back
    output logic [7:0] code,
    output logic       done,
    output logic       fail
);

    wien_cal cal (
        .clk_osc(clk_osc), .clk_ref(clk_ref), .rst_n(rst_n), .en(en),
        .code(code), .done(done), .fail(fail)
    );

    // MONITOR
    // One line an event, times in us. The outputs are strobed at the end of their time
    // step, after every flop of it has settled. The lines at a reference edge read the
    // logic's state before the edge, as its own flops do.
    real t_code, t_pins;    // us; $strobe takes no expressions in Icarus

    always @(code or done or fail) begin
        t_code = $realtime / 1.0e3;
        $strobe("cosim code %.4f %0d %b %b", t_code, code, done, fail);
    end

    always @(pins) begin
        t_pins = $realtime / 1.0e3;
        $strobe("cosim pins %.4f %0d", t_pins, pins);
    end

    always @(posedge clk_ref)
        $display("cosim ref %.4f %0d %0d %0d %0d", $realtime / 1.0e3, cal.count, cal.period,
                 cal.state, cal.bitn);

    always @(posedge clk_ref)
        if (cal.state == 2'd2 && cal.phase == 5'd0 && cal.pending && !cal.bad)
            $display("cosim commit %.4f %0d %0d %0d", $realtime / 1.0e3, cal.bitn, cal.acc,
                     cal.keep);

endmodule
