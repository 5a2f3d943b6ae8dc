// ---------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of the logic after reset
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module reset_tb;

    localparam time PERIOD  = 3200;
    localparam int  CYCLES  = 60;      // past cal_done at 46 cycles
    localparam int  OUTPUTS = 48;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        pd_fast = 1'b0;
    logic        trig    = 1'b0;
    logic        tail    = 1'b0;
    logic [4:0]  coarse_code = 5'd31;
    logic [5:0]  fine_code   = 6'd16;
    logic [5:0]  dac;
    logic        sel_ref, pd_en, out_en, cal_done, cal_fail;
    logic [4:0]  coarse;
    logic [31:0] fine;

    alchron_logic dut (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // -----------------------------------------------------------------------
    // Output check
    // -----------------------------------------------------------------------

    logic [OUTPUTS-1:0] outputs, unknown;
    int                 checks = 0;

    assign outputs = {dac, sel_ref, pd_en, out_en, cal_done, cal_fail, coarse, fine};

    function automatic string bit_name(input int index);
        if (index >= 42) return $sformatf("dac[%0d]", index - 42);
        if (index == 41) return "sel_ref";
        if (index == 40) return "pd_en";
        if (index == 39) return "out_en";
        if (index == 38) return "cal_done";
        if (index == 37) return "cal_fail";
        if (index >= 32) return $sformatf("coarse[%0d]", index - 32);
        return $sformatf("fine[%0d]", index);
    endfunction

    task automatic check(input string phase);
        for (int index = 0; index < OUTPUTS; index++)
            if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown %s %s at %0t ps", bit_name(index), phase, $time);
            end
        checks++;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    // Reset starts unknown and falls, as at power-up. pd_fast alternates and
    // one trigger passes through the line, so every input moves.
    initial begin
        unknown = '0;
        #1000 rst_n = 1'b0;

        repeat (4) begin
            @(negedge ref_clk) check("in reset");
            @(posedge ref_clk) check("in reset");
        end

        @(negedge ref_clk) rst_n = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge ref_clk) #100 pd_fast = cycle[1];
            check("after release");
            if (cycle == 50) trig = 1'b1;
            if (cycle == 51) tail = 1'b1;
            if (cycle == 52) trig = 1'b0;
            if (cycle == 53) tail = 1'b0;
            @(negedge ref_clk) check("after release");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
