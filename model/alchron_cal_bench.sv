// ---------------------------------------------------------------------------
// alchron_cal_bench.sv    model calibration and delay-path bench
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module alchron_cal_bench;

    localparam real PERIOD     = 3200.0;    // 312.5 MHz reference
    localparam real RESET_TIME = 20000.0;   // bias settles under reset
    localparam real TRIG_WIDTH = 2000.0;
    localparam real TRIG_RATE  = 10000.0;   // 100 MHz
    localparam real SETTLE     = 20000.0;   // cal_done to the first trigger
    localparam real TIMEOUT    = 400000.0;  // calibration takes 141 ns

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic        trig    = 1'b0;
    logic [4:0]  coarse  = 5'd31;
    logic [31:0] fine    = '0;
    logic [5:0]  dac, cal_dac, code;
    bit          forced  = 1'b0;
    logic        sel_ref, pd_en, out_en, cal_done, cal_fail, pd_fast, tail, trig_out;

    alchron_cal calibration (
        .clk      (ref_clk),
        .rst_n    (rst_n),
        .pd_fast  (pd_fast),
        .dac      (cal_dac),
        .sel_ref  (sel_ref),
        .pd_en    (pd_en),
        .out_en   (out_en),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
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

    // +code=N holds the DAC at N after calibration, for the delay path
    assign dac = forced ? code : cal_dac;

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // -----------------------------------------------------------------------
    // Edge times
    // -----------------------------------------------------------------------

    realtime t0_rise, t32_rise, out_rise;

    always @(posedge core.taps[0])  t0_rise  = $realtime;
    always @(posedge core.taps[32]) t32_rise = $realtime;
    always @(posedge trig_out)      out_rise = $realtime;

    // One trigger; returns trig rise to trig_out rise, or -1 without output
    task automatic fire(output real delay);
        realtime start;
        out_rise = -1.0;
        trig     = 1'b1;
        start    = $realtime;
        #(TRIG_WIDTH) trig = 1'b0;
        #(TRIG_RATE - TRIG_WIDTH);
        delay = (out_rise > start) ? out_rise - start : -1.0;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    real delay;

    initial begin
        #1 rst_n = 1'b0;
        #(RESET_TIME) rst_n = 1'b1;
    end

    initial begin
        #(TIMEOUT);
        if (cal_done !== 1'b1) $fatal(1, "alchron_cal_bench: no cal_done by %0.0f ps", TIMEOUT);
    end

    initial begin
        wait (cal_done === 1'b1);
        $display("model_code %0d", cal_dac);
        $display("cal_fail %0d", cal_fail);
        if ($value$plusargs("code=%d", code)) forced = 1'b1;
        #(SETTLE);
        fire(delay);
        if (delay < 0.0) $fatal(1, "alchron_cal_bench: no trig_out at coarse 31, fine 0");
        $display("top_delay_ps %0.4f", delay);
        $display("span_ps %0.4f", t32_rise - t0_rise);

        // Every coarse and fine code, codes changed between triggers
        if ($test$plusargs("sweep")) begin
            for (int code = 0; code < 32; code++)
                for (int units = 0; units <= 32; units++) begin
                    coarse = 5'(code);
                    for (int unit = 0; unit < 32; unit++) fine[unit] = (units > unit);
                    #(TRIG_RATE);
                    fire(delay);
                    $display("delay %0d %0d %0.4f", code, units, delay);
                end
        end
        $finish;
    end

endmodule
