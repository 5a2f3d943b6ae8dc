// ---------------------------------------------------------------------------
// alchron_cal_cosim.sv    calibration logic behind ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps bridge ports onto a vector most significant bit first, so the
// deck lists them in the order of the concatenations below.
module alchron_cal_cosim (
    input  logic [2:0]  from_analog,    // clk rst_n pd_fast
    output logic [10:0] to_analog       // dac[5:0] sel_ref pd_en out_en cal_done cal_fail
);

    logic [5:0] dac;
    logic       sel_ref, pd_en, out_en, cal_done, cal_fail;

    alchron_cal calibration (
        .clk      (from_analog[2]),
        .rst_n    (from_analog[1]),
        .pd_fast  (from_analog[0]),
        .dac      (dac),
        .sel_ref  (sel_ref),
        .pd_en    (pd_en),
        .out_en   (out_en),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    assign to_analog = {dac, sel_ref, pd_en, out_en, cal_done, cal_fail};

endmodule
