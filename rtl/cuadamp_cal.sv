// Successive-approximation gm calibrator with a swapped second search.

`timescale 1ns / 1ps

module cuadamp_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,        // high when replica gm is above target
    output logic [5:0] code,
    output logic       swap,
    output logic       hold,       // high closes vg_cal onto vg_line
    output logic       strobe,
    output logic       cal_done,
    output logic       cal_fault
);

    localparam logic [5:0] MIDSCALE = 6'd32;
    localparam logic [5:0] PRESET   = 6'd26;   // near the held code at every corner
    localparam logic [5:0] TOP_BIT  = 6'b100000;
    localparam logic [2:0] SETTLE   = 3'd4;    // cycles for vg_line after hold closes

    typedef enum logic [2:0] {
        IDLE,
        TRIAL,
        STROBE,
        REPORT,
        SETTLING,
        DONE
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;    // rst_n, released on clk
    logic [5:0] trial_bit;     // one-hot bit under test
    logic [5:0] first_code;    // result of the search with swap low
    logic [2:0] wait_count;
    logic       fault_seen;

    // DECISION ON THE STROBED BIT
    logic [5:0] decided;
    logic [6:0] code_sum;
    logic       first_at_rail;
    logic       second_at_rail;

    assign decided        = cmp ? (code & ~trial_bit) : code;
    assign code_sum       = {1'b0, first_code} + {1'b0, decided} + 7'd1;
    assign first_at_rail  = (first_code == 6'd0) || (first_code == 6'd63);
    assign second_at_rail = (decided == 6'd0) || (decided == 6'd63);

    // RESET SYNCHRONISER
    // rst_n asserts at once and releases two clock edges later, so the
    // sequencer never sees a release near its own clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    logic run_n;
    assign run_n = reset_sync[1];

    // SEQUENCER
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state      <= IDLE;
            trial_bit  <= TOP_BIT;
            first_code <= MIDSCALE;
            wait_count <= 3'd0;
            fault_seen <= 1'b0;
            code       <= PRESET;
            swap       <= 1'b0;
            hold       <= 1'b1;
            strobe     <= 1'b0;
            cal_done   <= 1'b0;
            cal_fault  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    hold      <= 1'b0;
                    code      <= MIDSCALE;
                    trial_bit <= TOP_BIT;
                    state     <= TRIAL;
                end

                TRIAL: begin
                    strobe <= 1'b1;
                    state  <= STROBE;
                end

                // cmp comes from the comparator latch set at the strobe's
                // rising edge, so it is stable a full cycle before this edge
                STROBE: begin
                    strobe <= 1'b0;
                    if (!trial_bit[0]) begin
                        code      <= decided | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        state     <= TRIAL;
                    end else if (!swap) begin
                        code       <= decided;
                        first_code <= decided;
                        state      <= REPORT;
                    end else begin
                        code       <= code_sum[6:1];
                        hold       <= 1'b1;
                        fault_seen <= first_at_rail || second_at_rail;
                        wait_count <= 3'd0;
                        state      <= SETTLING;
                    end
                end

                // the cells' gate node carries the line and the input DC
                // block, so cal_done waits for it after the hold switch closes
                SETTLING: begin
                    wait_count <= wait_count + 3'd1;
                    if (wait_count == SETTLE - 3'd1) begin
                        cal_done  <= 1'b1;
                        cal_fault <= fault_seen;
                        state     <= DONE;
                    end
                end

                REPORT: begin
                    swap      <= 1'b1;
                    code      <= MIDSCALE;
                    trial_bit <= TOP_BIT;
                    state     <= TRIAL;
                end

                DONE: state <= DONE;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
