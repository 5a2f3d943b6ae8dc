// ---------------------------------------------------------------------------
// alchron_logic.sv    digital part of the Alchron delay line
// ---------------------------------------------------------------------------

module alchron_logic (
    input  logic        ref_clk,        // 312.5 MHz reference
    input  logic        rst_n,          // asynchronous, active low
    input  logic        pd_fast,        // detector decision
    input  logic        trig,           // trigger, as it enters the core
    input  logic        tail,           // line tail, high while t32 is high
    input  logic [4:0]  coarse_code,    // user coarse code, written at any time
    input  logic [5:0]  fine_code,      // user fine code, binary 0 to 32
    output logic [5:0]  dac,
    output logic        sel_ref,
    output logic        pd_en,
    output logic        out_en,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [4:0]  coarse,         // mux select, from the code register
    output logic [31:0] fine            // thermometer, fine[i] biases unit i
);

    // -----------------------------------------------------------------------
    // Calibration clock
    // -----------------------------------------------------------------------

    // The gate stops after cal_done. Reset clears cal_done asynchronously,
    // which opens the gate again.
    logic cal_clk;

    alchron_clock_gate clock_gate (
        .clk       (ref_clk),
        .enable    (!cal_done),
        .gated_clk (cal_clk)
    );

    // -----------------------------------------------------------------------
    // Calibration
    // -----------------------------------------------------------------------

    alchron_cal calibration (
        .clk      (cal_clk),
        .rst_n    (rst_n),
        .pd_fast  (pd_fast),
        .dac      (dac),
        .sel_ref  (sel_ref),
        .pd_en    (pd_en),
        .out_en   (out_en),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    // -----------------------------------------------------------------------
    // Coarse code register
    // -----------------------------------------------------------------------

    logic busy;

    alchron_code_register code_register (
        .rst_n       (rst_n),
        .trig        (trig),
        .tail        (tail),
        .coarse_code (coarse_code),
        .busy        (busy),
        .coarse      (coarse)
    );

    // -----------------------------------------------------------------------
    // Fine code decoder
    // -----------------------------------------------------------------------

    // Codes above 32 bias every unit.
    always_comb
        for (int unit = 0; unit < 32; unit++)
            fine[unit] = (fine_code > 6'(unit));

endmodule
