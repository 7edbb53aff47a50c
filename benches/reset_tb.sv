// Reset test of the calibrator: no output may be unknown once reset is asserted.

`timescale 1ns / 1ps

module reset_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'bx;
    logic       trim_cmp = 1'bx;
    logic [5:0] code;
    logic [4:0] trim;
    logic       swap, hold, strobe, cal_done, cal_fault, trim_on, trim_bias;
    integer     unknown = 0;
    integer     samples = 0;
    integer     seed = 7;

    cuadamp_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .code      (code),
        .swap      (swap),
        .hold      (hold),
        .strobe    (strobe),
        .cal_done  (cal_done),
        .cal_fault (cal_fault),
        .trim_cmp  (trim_cmp),
        .trim      (trim),
        .trim_on   (trim_on),
        .trim_bias (trim_bias)
    );

    task automatic sample(input string when);
        samples++;
        if ((^{code, swap, hold, strobe, cal_done, cal_fault, trim, trim_on, trim_bias}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN at %0d ns (%s): code %b swap %b hold %b strobe %b cal_done %b cal_fault %b trim %b trim_on %b trim_bias %b",
                     $time, when, code, swap, hold, strobe, cal_done, cal_fault, trim, trim_on, trim_bias);
        end
    endtask

    // clock held still at first, so the reset acts with no edge at all
    initial begin
        #20 rst_n = 1'b0;
        #5 sample("reset asserted, no clock edge yet");
        forever #50 clk = ~clk;
    end

    // cmp and trim_cmp unknown through reset, then random levels; trim_cmp
    // moves on the rising edge, because it is sampled on both
    always @(negedge clk)
        if (rst_n) cmp = $random(seed);

    always @(posedge clk)
        if (rst_n) #10 trim_cmp = $random(seed);

    initial begin
        #300 sample("reset held over clock edges");
        #33 rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #1 sample("calibrating");
        end
        rst_n = 1'b0;
        #1 sample("reset asserted while done");
        #400 rst_n = 1'b1;
        repeat (12) begin
            @(posedge clk);
            #1 sample("second calibration");
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
