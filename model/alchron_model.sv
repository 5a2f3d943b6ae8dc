// ---------------------------------------------------------------------------
// alchron_model.sv    delay line model: analog core and logic
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module alchron_model (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic [4:0] coarse_code,
    input  logic [5:0] fine_code,
    output logic       trig_out,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [5:0] dac
);

    logic        pd_fast, tail, sel_ref, pd_en, out_en;
    logic [4:0]  coarse;
    logic [31:0] fine;

    alchron_logic logic_part (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .pd_fast     (pd_fast),
        .trig        (trig),
        .tail        (tail),
        .coarse_code (coarse_code),
        .fine_code   (fine_code),
        .dac         (dac),
        .sel_ref     (sel_ref),
        .pd_en       (pd_en),
        .out_en      (out_en),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .coarse      (coarse),
        .fine        (fine)
    );

    alchron_analog core (
        .ref_clk  (ref_clk),
        .trig     (trig),
        .dac      (dac),
        .sel_ref  (sel_ref),
        .pd_en    (pd_en),
        .out_en   (out_en),
        .coarse   (coarse),
        .fine     (fine),
        .pd_fast  (pd_fast),
        .tail     (tail),
        .trig_out (trig_out)
    );

endmodule
