// ---------------------------------------------------------------------------
// alchron_logic_cosim.sv    Alchron logic behind ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps bridge ports onto each vector most significant bit first, and
// the vectors in the order below, so the deck lists them in that order. The
// Icarus shim reads at most 32 bits of a port, so the outputs go in three.
module alchron_logic_cosim (
    input  logic [15:0] from_analog,    // ref_clk rst_n pd_fast trig tail coarse_code fine_code
    output logic [15:0] to_core,        // dac sel_ref pd_en out_en cal_done cal_fail coarse
    output logic [15:0] to_fine_high,   // fine[31:16]
    output logic [15:0] to_fine_low     // fine[15:0]
);

    logic [5:0]  dac;
    logic        sel_ref, pd_en, out_en, cal_done, cal_fail;
    logic [4:0]  coarse;
    logic [31:0] fine;

    alchron_logic logic_core (
        .ref_clk     (from_analog[15]),
        .rst_n       (from_analog[14]),
        .pd_fast     (from_analog[13]),
        .trig        (from_analog[12]),
        .tail        (from_analog[11]),
        .coarse_code (from_analog[10:6]),
        .fine_code   (from_analog[5:0]),
        .dac         (dac),
        .sel_ref     (sel_ref),
        .pd_en       (pd_en),
        .out_en      (out_en),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .coarse      (coarse),
        .fine        (fine)
    );

    assign to_core      = {dac, sel_ref, pd_en, out_en, cal_done, cal_fail, coarse};
    assign to_fine_high = fine[31:16];
    assign to_fine_low  = fine[15:0];

endmodule
