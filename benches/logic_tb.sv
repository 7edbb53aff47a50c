// Self-checking testbench of the calibrator inside the real-number model.

`timescale 1ns / 1ps

module logic_tb;
    localparam logic [5:0] PRESET = 6'd26;
    localparam int         MAX_CYCLES = 32;
    localparam real        OPEN_OHMS = 1.0e12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        r_ext = 1000.0;
    logic [5:0] code;
    logic       cal_done, cal_fault;
    real        v_rext, gm_cell, s21_db, nf_db;
    integer     failures = 0;
    integer     checks = 0;
    integer     cycles;

    cuadamp_model dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .r_ext       (r_ext),
        .temp_c      (27.0),
        .offset_draw (0.0),
        .noise_sigma (0.0),
        .seed        (1),
        .code        (code),
        .cal_done    (cal_done),
        .cal_fault   (cal_fault),
        .v_rext      (v_rext),
        .gm_cell     (gm_cell),
        .s21_db      (s21_db),
        .nf_db       (nf_db)
    );

    always #50 clk = ~clk;

    task automatic check(input logic condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    // R_EXT that puts the comparator's flip between code k and k + 1
    function automatic real flip_resistor(input int k);
        real current;
        current = (k < 63) ? (dut.sense_table[k] + dut.sense_table[k + 1]) / 2.0 : dut.sense_table[63] * 1.01;
        return dut.vth_ref / current;
    endfunction

    // one calibration from a reset released between clock edges
    task automatic calibrate(input real resistance, input logic [5:0] expected, input logic fault);
        r_ext = resistance;
        rst_n = 1'b0;
        #230;
        check(!cal_done && !cal_fault, "cal_done or cal_fault high in reset");
        check(code == PRESET, $sformatf("code %0d in reset, expected %0d", code, PRESET));
        check(dut.hold, "hold open in reset");
        rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < 2 * MAX_CYCLES) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        check(cycles <= MAX_CYCLES, $sformatf("cal_done after %0d cycles", cycles));
        check(code == expected, $sformatf("R_EXT %.1f ohm: code %0d, expected %0d", resistance, code, expected));
        check(cal_fault == fault, $sformatf("code %0d: cal_fault %b, expected %b", code, cal_fault, fault));
        check(dut.hold, "hold open at cal_done");

        // the code stays held
        repeat (5) @(posedge clk);
        #1;
        check(cal_done && code == expected, "code moved after cal_done");
        #29;
    endtask

    initial begin
        #1;
        wait (dut.ready);

        // EVERY FLIP POINT
        for (int k = 0; k < 64; k++)
            calibrate(flip_resistor(k), k[5:0], k == 0 || k == 63);

        // RECALIBRATION
        calibrate(flip_resistor(40), 6'd40, 1'b0);
        calibrate(flip_resistor(12), 6'd12, 1'b0);

        // RESET IN THE MIDDLE OF A SEARCH
        r_ext = flip_resistor(33);
        rst_n = 1'b0;
        #230;
        rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #13;
        rst_n = 1'b0;
        #1;
        check(!cal_done && code == PRESET && dut.hold, "reset during the search does not act at once");
        calibrate(flip_resistor(33), 6'd33, 1'b0);

        // R_EXT MISSING OR SHORTED
        calibrate(OPEN_OHMS, 6'd0, 1'b1);
        calibrate(0.0, 6'd63, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
