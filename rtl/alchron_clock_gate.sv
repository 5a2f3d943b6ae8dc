// ---------------------------------------------------------------------------
// alchron_clock_gate.sv    latch-based gate of the logic clock
// ---------------------------------------------------------------------------

module alchron_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef OPENROAD_CLKGATE

    // Use the kit's integrated gate in the flow. A separate latch was clocked
    // late with the gated registers, by 1.3 ns, and failed the gating check
    // at the slow corner.
    OPENROAD_CLKGATE gate (
        .CK  (clk),
        .E   (enable),
        .GCK (gated_clk)
    );

`else

    // Latch the enable while the clock is low, so that the gated clock
    // never gets a runt pulse.
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;

`endif

endmodule
