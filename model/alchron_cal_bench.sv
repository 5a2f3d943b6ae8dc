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
    localparam real TIMEOUT    = 400000.0;  // calibration takes 161 ns

    logic        ref_clk     = 1'b0;
    logic        rst_n       = 1'b1;
    logic        trig        = 1'b0;
    logic [4:0]  coarse_code = 5'd31;
    logic [5:0]  fine_code   = 6'd0;
    logic [5:0]  dac, code;
    logic        cal_done, cal_fail, trig_out;

    alchron_model model (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .trig        (trig),
        .coarse_code (coarse_code),
        .fine_code   (fine_code),
        .trig_out    (trig_out),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .dac         (dac)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // -----------------------------------------------------------------------
    // Edge times
    // -----------------------------------------------------------------------

    realtime t0_rise, t32_rise, out_rise;

    always @(posedge model.core.taps[0])  t0_rise  = $realtime;
    always @(posedge model.core.taps[32]) t32_rise = $realtime;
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
        $display("model_code %0d", dac);
        $display("cal_fail %0d", cal_fail);

        // +code=N holds the DAC at N after calibration, for the delay path
        if ($value$plusargs("code=%d", code)) force model.dac = code;
        #(SETTLE);
        fire(delay);
        if (delay < 0.0) $fatal(1, "alchron_cal_bench: no trig_out at coarse 31, fine 0");
        $display("top_delay_ps %0.4f", delay);
        $display("span_ps %0.4f", t32_rise - t0_rise);

        // Every coarse and fine code, codes changed between triggers
        if ($test$plusargs("sweep")) begin
            for (int code = 0; code < 32; code++)
                for (int units = 0; units <= 32; units++) begin
                    coarse_code = 5'(code);
                    fine_code   = 6'(units);
                    #(TRIG_RATE);
                    fire(delay);
                    $display("delay %0d %0d %0.4f", code, units, delay);
                end
        end
        $finish;
    end

endmodule
