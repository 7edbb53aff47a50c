// Successive-approximation calibrator of gm, with a swapped, chopped second search, and of the terminations' trim.

`timescale 1ns / 1ps

module cuadamp_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,        // gm above target, inverted while swap is high
    output logic [5:0] code,
    output logic       swap,       // also exchanges the comparator's inputs
    output logic       hold,       // high closes vg_cal onto vg_line
    output logic       strobe,
    output logic       cal_done,
    output logic       cal_fault,
    input  logic       trim_cmp,   // terminations' replica above R_EXT, keep the bit
    output logic [4:0] trim,       // 1 = leg on
    output logic       trim_on,    // trim current into rext, sense mirror parked
    output logic       trim_bias
);

    localparam logic [5:0] MIDSCALE = 6'd32;
    localparam logic [5:0] PRESET   = 6'd26;   // near the held code at every corner
    localparam logic [5:0] TOP_BIT  = 6'b100000;
    localparam logic [2:0] SETTLE   = 3'd4;    // cycles for vg_line after hold closes
    localparam logic [2:0] TRIM_END = 3'd2;    // settling count at the trim's last decision

    typedef enum logic [2:0] {
        IDLE,
        SWAPPING,
        TRIAL,
        DECIDE,
        SETTLING,
        DONE
    } state_t;

    state_t     state;
    logic       armed;         // rst_n's release, taken on clk
    logic [5:0] trial_bit;     // one-hot bit under test
    logic [5:0] first_code;    // result of the search with swap low
    logic [2:0] wait_count;
    logic       fault_seen;

    // DECISION ON THE STROBED BIT
    // The comparator's inputs are exchanged while swap is high, which cancels
    // its offset in the mean, so cmp is read inverted in the second search.
    logic       above;
    logic [5:0] decided;
    logic       first_at_rail;
    logic       second_at_rail;

    assign above          = swap ? !cmp : cmp;
    assign decided        = above ? (code & ~trial_bit) : code;
    assign first_at_rail  = (first_code == 6'd0) || (first_code == 6'd63);
    assign second_at_rail = (decided == 6'd0) || (decided == 6'd63);

    // HELD CODE
    // The replica pair's offset scales the gate step by 1 - d in one search
    // and 1 + d in the other, so it cancels in the mean of 1/gm, not in the
    // mean of the codes. With gm near (12.7 + code)^0.7 (I_0 of 280 uA and
    // 22 uA a code, 1.9% of gm a code at tt) the mean code lies about
    // split^2 / 171 above the code that cancels it. That lean is taken off in
    // eighths of a code, and the result rounds half to even, so an odd sum
    // does not always round up.
    logic [5:0]  split;
    logic [13:0] split_weighted;   // 3 split^2, so eighths = / 64
    logic [7:0]  lean;             // eighths of a code
    logic [8:0]  sum_eighths;      // 4 (first + second)
    logic [8:0]  held_eighths;
    logic        round_up;
    logic [6:0]  rounded;
    logic [5:0]  held;

    assign split          = (first_code > decided) ? first_code - decided : decided - first_code;
    assign split_weighted = 14'(12'(split * split)) * 14'd3;
    assign lean           = 8'((split_weighted + 14'd32) >> 6);
    assign sum_eighths    = {first_code, 2'b00} + {decided, 2'b00};
    assign held_eighths   = (sum_eighths > 9'(lean)) ? sum_eighths - 9'(lean) : 9'd0;
    assign round_up       = (held_eighths[2:0] > 3'd4) || (held_eighths[2:0] == 3'd4 && held_eighths[3]);
    assign rounded        = 7'(held_eighths[8:3]) + 7'(round_up);
    assign held           = (rounded > 7'd63) ? 6'd63 : rounded[5:0];

    // TRIM CODE
    // Each flop takes one clock edge: bits 4, 2 and 0 are decided on the
    // rising edge and bits 3 and 1 on the falling one, so a bit on trial is
    // decoded from the step and reads 1 until its own flop decides it. The
    // falling edge keeps its own copy of wait_count, which equals wait_count
    // once the present step's falling edge has passed. The decode can glitch
    // for a gate delay at an edge, well inside the 50 ns before a decision.
    logic       kept4, kept2, kept0;   // rising edge, kept4 resets high (code 16)
    logic       kept3, kept1;          // falling edge
    logic [2:0] half_count;            // wait_count, taken on the falling edge
    logic       late_half;
    logic [3:0] on_trial;
    logic       trim_at_rail;

    assign late_half    = (half_count == wait_count);
    assign on_trial[3]  = trim_on && wait_count == 3'd1 && !late_half;
    assign on_trial[2]  = trim_on && wait_count == 3'd1 && late_half;
    assign on_trial[1]  = trim_on && wait_count == 3'd2 && !late_half;
    assign on_trial[0]  = trim_on && wait_count == 3'd2 && late_half;
    assign trim         = {kept4, kept3, kept2, kept1, kept0} | {1'b0, on_trial};
    assign trim_at_rail = (trim == 5'd0) || (trim == 5'd31);

    // RESET RELEASE
    // armed is the only flop that can miss rst_n's release. The sequencer's
    // flops share its reset, but IDLE holds their reset values until armed is
    // seen, so a release inside their recovery window changes nothing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            armed <= 1'b0;
        else
            armed <= 1'b1;
    end

    // SEQUENCER
    // From the release, armed takes edge 1 and code 32 goes up at edge 2. The
    // first search decides at edges 4 to 14, the last of them putting up swap
    // and code 32, the second at 17 to 27, the last closing hold, and cal_done
    // rises at edge 31 (32 if armed misses edge 1). trim_on is up from edge
    // 27 to edge 30 unless a search ended on a rail.
    //
    // trim_bias is up from reset to edge 30. The trim's mirror and comparator
    // start up while rst_n is low, because their start kicks vth, and a start at
    // edge 2 moved the first trial's decision by 1.3 mV.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trial_bit  <= TOP_BIT;
            first_code <= MIDSCALE;
            wait_count <= 3'd0;
            fault_seen <= 1'b0;
            code       <= PRESET;
            swap       <= 1'b0;
            hold       <= 1'b1;
            cal_done   <= 1'b0;
            cal_fault  <= 1'b0;
            trim_on    <= 1'b0;
            trim_bias  <= 1'b1;
        end else begin
            case (state)
                IDLE:
                    if (armed) begin
                        hold      <= 1'b0;
                        code      <= MIDSCALE;
                        trial_bit <= TOP_BIT;
                        state     <= TRIAL;
                    end

                // an extra cycle for the sense path after the swap
                SWAPPING: state <= TRIAL;

                TRIAL: state <= DECIDE;

                // strobe rises halfway through this state, 1.5 cycles after
                // the trial code, and cmp is read 50 ns later
                DECIDE: begin
                    if (!trial_bit[0]) begin
                        code      <= decided | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        state     <= TRIAL;
                    end else if (!swap) begin
                        first_code <= decided;
                        swap       <= 1'b1;
                        code       <= MIDSCALE;
                        trial_bit  <= TOP_BIT;
                        state      <= SWAPPING;
                    end else begin
                        code       <= (first_at_rail || second_at_rail) ? PRESET : held;
                        hold       <= 1'b1;
                        fault_seen <= first_at_rail || second_at_rail;
                        trim_on    <= !(first_at_rail || second_at_rail);
                        wait_count <= 3'd0;
                        state      <= SETTLING;
                    end
                end

                // the cells' gate node carries the line and the input DC
                // block, so cal_done waits for it after the hold switch closes
                SETTLING: begin
                    wait_count <= wait_count + 3'd1;
                    if (wait_count == TRIM_END) begin
                        trim_on   <= 1'b0;
                        trim_bias <= 1'b0;
                    end
                    if (wait_count == SETTLE - 3'd1) begin
                        cal_done  <= 1'b1;
                        cal_fault <= fault_seen || trim_at_rail;
                        state     <= DONE;
                    end
                end

                DONE: state <= DONE;

                default: state <= IDLE;
            endcase
        end
    end

    // STROBE
    // Taken on the falling edge, so it is a half-cycle path from state.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= (state == DECIDE);
    end

    // TRIM DECISIONS
    // trim_cmp comes from a continuous comparator and is sampled at each
    // edge, 50 ns after the code it answers (100 ns for bit 4).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kept4 <= 1'b1;
            kept2 <= 1'b0;
            kept0 <= 1'b0;
        end else if (trim_on) begin
            case (wait_count)
                3'd0: kept4 <= trim_cmp;
                3'd1: kept2 <= trim_cmp;
                3'd2: kept0 <= trim_cmp;
                default: ;
            endcase
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            half_count <= 3'd0;
            kept3      <= 1'b0;
            kept1      <= 1'b0;
        end else begin
            half_count <= wait_count;
            if (trim_on && wait_count == 3'd1)
                kept3 <= trim_cmp;
            if (trim_on && wait_count == 3'd2)
                kept1 <= trim_cmp;
        end
    end

endmodule
