// ---------------------------------------------------------------------------
// alchron_code_register.sv    coarse code held while a pulse is in the line
// ---------------------------------------------------------------------------

module alchron_code_register (
    input  logic       rst_n,           // asynchronous, active low
    input  logic       trig,
    input  logic       tail,            // high while t32 is high
    input  logic [4:0] coarse_code,
    output logic       busy,
    output logic [4:0] coarse
);

    // -----------------------------------------------------------------------
    // Line busy flag
    // -----------------------------------------------------------------------

    // The rising edge of trig toggles launched and the falling edge of tail
    // copies it, so the two differ while a pulse is in the line.
    logic launched, left;

    always_ff @(posedge trig or negedge rst_n)
        if (!rst_n) launched <= 1'b0;
        else        launched <= ~launched;

    always_ff @(negedge tail or negedge rst_n)
        if (!rst_n) left <= 1'b0;
        else        left <= launched;

    assign busy = launched ^ left;

    // -----------------------------------------------------------------------
    // Code latch
    // -----------------------------------------------------------------------

    // Open while the line is idle. A code written during a pulse waits until
    // the pulse has left every tap.
    always_latch
        if (!busy) coarse = coarse_code;

endmodule
