// Self-checking testbench of the calibrator inside the real-number model.

`timescale 1ns / 1ps

module logic_tb;
    localparam logic [5:0] PRESET = 6'd26;
    localparam int         MAX_CYCLES = 32;
    localparam real        PERIOD = 100.0;
    localparam real        RECOVERY = 1.0;       // ns before an edge where armed may miss the release
    localparam real        OPEN_OHMS = 1.0e12;
    localparam real        SLACK = 0.001;        // ns, rounding of $realtime differences

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        r_ext = 1000.0;
    real        offset_draw = 0.0;
    logic [5:0] code;
    logic       cal_done, cal_fault;
    real        v_rext, gm_cell, s21_db, nf_db;
    integer     failures = 0;
    integer     checks = 0;
    integer     cycles;
    real        leads[6] = '{99.0, 75.0, 50.0, 25.0, 5.0, 0.5};   // release before a rising edge, ns

    cuadamp_model dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .r_ext       (r_ext),
        .temp_c      (27.0),
        .offset_draw (offset_draw),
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

    // SETTLING BEFORE EACH STROBE
    realtime code_time = 0.0, swap_time = 0.0, strobe_time = 0.0;
    integer  decisions = 0;                      // in the present search

    always @(code) code_time = $realtime;
    always @(posedge dut.swap) swap_time = $realtime;

    always @(posedge dut.strobe) begin
        strobe_time = $realtime;
        check($realtime - code_time >= 1.5 * PERIOD - SLACK,
              $sformatf("code %0d up %.1f ns before its strobe", code, $realtime - code_time));
        if (dut.swap && decisions == 0)
            check($realtime - swap_time >= 2.5 * PERIOD - SLACK,
                  $sformatf("swap up %.1f ns before the second search's first strobe", $realtime - swap_time));
    end

    // HELD CODE
    // The mean of the two searches less split^2 / 171, taken in eighths of a
    // code and rounded half to even
    function automatic logic [5:0] expected_held(input int first, input int second);
        int split, eighths, whole, rest;
        split   = (first > second) ? first - second : second - first;
        eighths = 4 * (first + second) - (3 * split * split + 32) / 64;
        whole   = eighths / 8;
        rest    = eighths % 8;
        if (rest > 4 || (rest == 4 && whole % 2 == 1))
            whole++;
        return 6'((whole > 63) ? 63 : whole);
    endfunction

    // DECISIONS
    // The comparator's inputs are exchanged while swap is high, so cmp must be
    // high for gm below target there, and the bit is kept on cmp high.
    logic [5:0] trial, result, first_result, held;
    logic       swapped, expected_cmp, keep;
    integer     bit_index;
    real        offset, sensed;

    always @(negedge rst_n) decisions = 0;

    always @(posedge clk) if (rst_n && dut.strobe) begin
        trial     = code;
        swapped   = dut.swap;
        bit_index = 5 - decisions;
        offset    = dut.comparator_offset + offset_draw;
        check($realtime - strobe_time >= 0.5 * PERIOD - SLACK,
              $sformatf("cmp read %.1f ns after the strobe", $realtime - strobe_time));
        check(!dut.hold, "hold closed during a search");

        sensed       = v_rext - dut.comparator_shift;
        expected_cmp = swapped ? (dut.vth - sensed - offset > 0.0) : (sensed - dut.vth - offset > 0.0);
        check(dut.cmp === expected_cmp,
              $sformatf("code %0d swap %b: cmp %b, expected %b", trial, swapped, dut.cmp, expected_cmp));
        keep   = swapped ? dut.cmp : !dut.cmp;
        result = keep ? trial : trial & ~(6'd1 << bit_index);
        decisions = (decisions + 1) % 6;

        #1;
        if (bit_index > 0)
            check(code == (result | (6'd1 << (bit_index - 1))),
                  $sformatf("swap %b, trial %0d, cmp %b: next trial %0d, expected %0d",
                            swapped, trial, dut.cmp, code, result | (6'd1 << (bit_index - 1))));
        else if (!swapped) begin
            first_result = result;
            check(dut.swap && code == 6'd32, "swap and code 32 not up at the first search's last decision");
        end else begin
            held = (first_result == 0 || first_result == 63 || result == 0 || result == 63)
                   ? PRESET : expected_held(first_result, result);
            check(code == held && dut.hold,
                  $sformatf("searches %0d and %0d: held %0d, expected %0d", first_result, result, code, held));
        end
    end

    // ONE CALIBRATION
    // rst_n is released lead ns before a rising edge. A flop may drop that
    // edge when the release falls inside its recovery window, so such a
    // release counts one cycle more against the bound.
    task automatic calibrate(input real resistance, input logic [5:0] expected, input logic fault, input real lead);
        integer dropped;
        r_ext = resistance;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD - lead);
        check(!cal_done && !cal_fault, "cal_done or cal_fault high in reset");
        check(code == PRESET, $sformatf("code %0d in reset, expected %0d", code, PRESET));
        check(dut.hold && !dut.swap && !dut.strobe, "hold open, swap or strobe high in reset");
        rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < 2 * MAX_CYCLES) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        dropped = (lead <= RECOVERY) ? 1 : 0;
        check(cycles + dropped <= MAX_CYCLES,
              $sformatf("release %.1f ns before an edge: cal_done after %0d cycles", lead, cycles));
        check(code == expected, $sformatf("R_EXT %.1f ohm: code %0d, expected %0d", resistance, code, expected));
        check(cal_fault == fault, $sformatf("code %0d: cal_fault %b, expected %b", code, cal_fault, fault));
        check(dut.hold, "hold open at cal_done");

        // the code stays held
        repeat (5) @(posedge clk);
        #1;
        check(cal_done && code == expected, "code moved after cal_done");
    endtask

    initial begin
        #1;
        wait (dut.ready);

        // EVERY FLIP POINT
        // A search that ends at either rail holds the reset code.
        for (int k = 0; k < 64; k++)
            calibrate(flip_resistor(k), (k == 0 || k == 63) ? PRESET : k[5:0], k == 0 || k == 63, 70.0);

        // RECALIBRATION
        calibrate(flip_resistor(40), 6'd40, 1'b0, 70.0);
        calibrate(flip_resistor(12), 6'd12, 1'b0, 70.0);

        // RELEASE AT EVERY PHASE OF THE CLOCK
        foreach (leads[i])
            calibrate(flip_resistor(37), 6'd37, 1'b0, leads[i]);

        // COMPARATOR OFFSET
        // About 1.4 codes of offset moves the two searches apart by the same
        // amount each way, and the mean lands on the flip again.
        offset_draw = 8.0e-3;
        calibrate(flip_resistor(30), 6'd30, 1'b0, 70.0);
        offset_draw = -8.0e-3;
        calibrate(flip_resistor(30), 6'd30, 1'b0, 70.0);
        offset_draw = 0.0;

        // SPLIT SEARCHES
        // 60 mV of offset puts the searches at 40 and 20, a split of 20 and a
        // lean of 19 eighths, so 27.625 rounds to 28 (the plain mean rounded up
        // was 30). The model's offset adds to V(rext) and would cancel in the
        // plain mean, but the calibrator takes every split for the replica
        // pair's, so it holds two codes under the flip here.
        offset_draw = 60.0e-3;
        calibrate(flip_resistor(30), 6'd28, 1'b0, 70.0);
        offset_draw = -60.0e-3;
        calibrate(flip_resistor(30), 6'd28, 1'b0, 70.0);
        offset_draw = 0.0;

        // RESET IN THE MIDDLE OF A SEARCH
        r_ext = flip_resistor(33);
        rst_n = 1'b0;
        #230;
        rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #13;
        rst_n = 1'b0;
        #1;
        check(!cal_done && code == PRESET && dut.hold && !dut.swap, "reset during the search does not act at once");
        calibrate(flip_resistor(33), 6'd33, 1'b0, 70.0);

        // R_EXT MISSING OR SHORTED
        calibrate(OPEN_OHMS, PRESET, 1'b1, 70.0);
        calibrate(0.0, PRESET, 1'b1, 70.0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
