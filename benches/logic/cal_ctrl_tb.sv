`timescale 1ps / 1ps

module cal_ctrl_tb #(
    parameter int LOCK_WAIT = 128,
    parameter int SETTLE    = 36
);

    localparam longint HALF   = 41667;         // ps, 12 MHz reference
    localparam longint PERIOD = 2 * HALF;
    localparam int     BITS   = 5;
    localparam int     STEP   = 6;             // cycles for one bit of the search
    localparam int     MID    = 16;            // trim at reset
    localparam int     LIMIT  = LOCK_WAIT + BITS * STEP + SETTLE + 20;

    logic       clk  = 1'b0;
    logic       rstn = 1'b1;
    logic       cmp  = 1'b0;
    logic [4:0] trim;
    logic       hold, pre, cal, half, cmp_clk, ready, rail;
    logic [11:0] cosim_outputs;

    int failures = 0;
    int calibrations = 0;

    // PUMP AND COMPARATOR MODEL
    // Currents are in tenths of a DAC LSB and charge in tenths of an LSB times ps, so that
    // the half-LSB ties land on exactly zero and the comparator sees them as not above.
    int     imbalance = 0;                     // Iup - Idn at trim 16, tenths of an LSB
    longint charge = 0;
    longint charge_time = 0;
    int     cap_current = 0;
    logic   precharging = 1'b0;

    cal_ctrl #(
        .LOCK_WAIT (LOCK_WAIT),
        .SETTLE    (SETTLE)
    ) dut (
        .clk, .rstn, .cmp, .trim, .hold, .pre, .cal, .half, .cmp_clk, .ready, .rail
    );

    cal_ctrl_cosim #(
        .LOCK_WAIT (LOCK_WAIT),
        .SETTLE    (SETTLE)
    ) wrapper (
        .inputs  ({clk, rstn, cmp}),
        .outputs (cosim_outputs)
    );

    always #(HALF) clk = ~clk;

    // FAILURE COUNT
    // Every failure counts, but only the first three of each check are printed.
    int failures_of[string];

    task automatic fail(string check, string detail = "");
        failures++;
        if (!failures_of.exists(check))
            failures_of[check] = 0;
        failures_of[check]++;
        if (failures_of[check] <= 3)
            $display("FAIL %s at %0t ps, imbalance %0d tenths of an LSB %s", check, $time, imbalance, detail);
    endtask

    // CCAL AND COMPARATOR
    task automatic integrate();
        if (precharging)
            charge = 0;
        else
            charge += longint'(cap_current) * ($time - charge_time);
        charge_time = $time;
        cap_current = (cal ? (int'(trim) - MID) * 10 + imbalance : 0) - (half ? 5 : 0);
        precharging = pre;
        if (pre)
            charge = 0;
    endtask

    always @(trim or cal or half or pre) integrate();

    always @(posedge cmp_clk) begin
        integrate();
        cmp = charge > 0;
    end

    // EDGE TIMES
    longint last_fall = 0, last_rise = 0;
    longint cal_rise = 0, cal_fall = 0;
    longint pre_rise = 0, hold_rise = 0, hold_fall = 0, cmp_clk_rise = 0;
    int     falls = 0, cal_pulses = 0, half_pulses = 0, pre_pulses = 0, comparisons = 0;
    logic   checking = 1'b0;
    logic [4:0] window_trim;

    always @(negedge clk) begin
        last_fall = $time;
        falls++;
    end

    always @(posedge clk) last_rise = $time;

    // OUTPUT EDGES
    // Reset is asynchronous, so changes while rstn is low are exempt.
    always @(trim or hold or pre or cal or half or ready or rail)
        if (rstn && checking && $time != last_fall)
            fail("output_edge", "(an output other than cmp_clk changed off the falling edge)");

    always @(cmp_clk)
        if (rstn && checking && $time != last_rise)
            fail("cmp_clk_edge");

    always @(posedge cmp_clk) if (rstn && checking) begin
        comparisons++;
        cmp_clk_rise = $time;
        if ($time - cal_fall != HALF)
            fail("cmp_clk_delay", $sformatf("(%0d ps after cal fell)", $time - cal_fall));
        if (!hold)
            fail("cmp_clk_hold");
    end

    always @(negedge cmp_clk) if (rstn && checking)
        if ($time - cmp_clk_rise != PERIOD)
            fail("cmp_clk_width");

    always @(posedge cal) if (rstn && checking) begin
        cal_rise = $time;
        window_trim = trim;
        if (cmp_clk)
            fail("cal_cmp_clk_overlap");
    end

    always @(negedge cal) if (rstn && checking) begin
        cal_fall = $time;
        cal_pulses++;
        if ($time - cal_rise != 4 * PERIOD)
            fail("window_width", $sformatf("(%0d ps)", $time - cal_rise));
        if (trim !== window_trim)
            fail("window_trim");
    end

    always @(negedge half) if (rstn && checking) half_pulses++;

    always @(posedge pre) if (rstn && checking) pre_rise = $time;

    always @(negedge pre) if (rstn && checking) begin
        pre_pulses++;
        if ($time - pre_rise != PERIOD)
            fail("precharge_width");
    end

    always @(posedge hold) if (rstn && checking) begin
        hold_rise = $time;
        if (falls != LOCK_WAIT)
            fail("lock_wait", $sformatf("(hold rose on falling edge %0d after release)", falls));
    end

    always @(negedge hold) if (rstn && checking) begin
        hold_fall = $time;
        if ($time - hold_rise != BITS * STEP * PERIOD)
            fail("hold_width");
    end

    always @(posedge ready) if (rstn && checking)
        if ($time - hold_fall != SETTLE * PERIOD)
            fail("settle", $sformatf("(ready rose %0d cycles after hold fell)", ($time - hold_fall) / PERIOD));

    // LEVEL CHECKS
    // Sampled a quarter cycle after each edge, once every output has settled.
    always @(posedge clk or negedge clk) if (checking) begin
        #(HALF / 2);
        if (cosim_outputs !== {trim, hold, pre, cal, half, cmp_clk, ready, rail})
            fail("wrapper");
        if ((pre || cal || half) && !hold)
            fail("hold_missing");
        if (pre && cal)
            fail("precharge_overlap");
        if (half !== cal)
            fail("half_unit");
        if (!ready && rail)
            fail("early_rail");
    end

    // ONE CALIBRATION
    function automatic int rounded_code(int tenths);
        int threshold = MID * 10 - tenths + 5;
        int code = threshold >= 0 ? threshold / 10 : -((-threshold + 9) / 10);
        return code < 0 ? 0 : (code > 31 ? 31 : code);
    endfunction

    task automatic calibrate(int tenths);
        int expected = rounded_code(tenths);
        logic [4:0] final_trim;
        logic       final_rail;

        @(posedge clk);
        #(HALF / 2);
        checking = 1'b0;
        rstn = 1'b0;
        imbalance = tenths;
        @(posedge clk);
        #(HALF / 2);
        if (trim !== 5'd16 || {hold, pre, cal, half, cmp_clk, ready, rail} !== 7'b0)
            fail("reset_values");

        falls = 0;
        cal_pulses = 0;
        half_pulses = 0;
        pre_pulses = 0;
        comparisons = 0;
        cal_fall = 0;
        checking = 1'b1;
        rstn = 1'b1;
        for (int cycle = 0; cycle < LIMIT && !ready; cycle++) begin
            @(negedge clk);
            #1;
        end
        if (!ready) begin
            fail("no_ready");
            return;
        end

        calibrations++;
        final_trim = trim;
        final_rail = rail;
        if (int'(trim) != expected)
            fail("rounding", $sformatf("(final trim %0d, expected %0d)", trim, expected));
        if (rail !== (trim == 5'd0 || trim == 5'd31))
            fail("rail", $sformatf("(rail %0b at final trim %0d)", rail, trim));
        if (cal_pulses != BITS || half_pulses != BITS || pre_pulses != BITS || comparisons != BITS)
            fail("step_count", $sformatf("(%0d precharges, %0d windows, %0d half pulses, %0d comparisons)",
                                         pre_pulses, cal_pulses, half_pulses, comparisons));

        repeat (8) @(negedge clk);
        #1;
        if (!ready || hold || trim !== final_trim || rail !== final_rail)
            fail("after_ready");
    endtask

    // SWEEP
    // Imbalances from -20 to +20 LSB in tenths cover the DAC's range (-15 to +16 LSB), every
    // half-LSB tie and both rails, then two cases far beyond the range.
    initial begin
        for (int tenths = -200; tenths <= 200; tenths++)
            calibrate(tenths);
        calibrate(-1000);
        calibrate(1000);

        $display("%0d calibrations with LOCK_WAIT %0d and SETTLE %0d", calibrations, LOCK_WAIT, SETTLE);
        foreach (failures_of[check])
            $display("check %s failed %0d times", check, failures_of[check]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
