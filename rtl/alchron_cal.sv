// ---------------------------------------------------------------------------
// alchron_cal.sv    successive-approximation calibration of the starve DAC
// ---------------------------------------------------------------------------

module alchron_cal #(
    parameter int WAIT_CYCLES  = 7,    // bias 4 cycles, chain transit, PD resolve, hold
    parameter int DRAIN_CYCLES = 6     // reference pulses leave the line
) (
    input  logic       clk,            // 312.5 MHz reference
    input  logic       rst_n,          // asynchronous, active low
    input  logic       pd_fast,
    output logic [5:0] dac,
    output logic       sel_ref,
    output logic       pd_en,
    output logic       out_en,
    output logic       cal_done,
    output logic       cal_fail
);

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Phase detector capture
    // -----------------------------------------------------------------------

    // Capture on the falling edge: pd_fast moves just after the rising edge.
    // Hold the sample for a full cycle before the search reads it, because a
    // half-cycle path into the search logic fails setup at the slow corner.
    logic pd_sample, pd_held;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) pd_sample <= 1'b0;
        else        pd_sample <= pd_fast;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) pd_held <= 1'b0;
        else        pd_held <= pd_sample;

    // -----------------------------------------------------------------------
    // Search
    // -----------------------------------------------------------------------

    typedef enum logic [1:0] {SEARCH, DRAIN, DONE} phase_t;

    phase_t     phase;
    logic [2:0] bit_index;
    logic [3:0] count;
    logic [5:0] code;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            phase     <= SEARCH;
            bit_index <= 3'd5;
            count     <= 4'd0;
            code      <= 6'd32;
            out_en    <= 1'b0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            case (phase)
                SEARCH:
                    if (count == 4'(WAIT_CYCLES)) begin
                        if (pd_held) code[bit_index] <= 1'b0;
                        count <= 4'd1;
                        if (bit_index == 3'd0) begin
                            phase <= DRAIN;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 4'd1;
                    end
                DRAIN:
                    if (count == 4'(DRAIN_CYCLES)) begin
                        phase    <= DONE;
                        out_en   <= 1'b1;
                        cal_done <= 1'b1;
                        cal_fail <= (code == 6'd0) || (code == 6'd63);
                    end else begin
                        count <= count + 4'd1;
                    end
                default: ;
            endcase
        end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------

    // Switch sel_ref on the falling edge, while the reference is low, so that
    // no runt pulse enters the line. It follows a registered copy of the
    // phase, so that only a flop-to-flop path spans the half cycle.
    logic searching;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) searching <= 1'b1;
        else        searching <= (phase == SEARCH);

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) sel_ref <= 1'b1;
        else        sel_ref <= searching;

    assign dac   = code;
    assign pd_en = run_n && (phase == SEARCH);

endmodule
