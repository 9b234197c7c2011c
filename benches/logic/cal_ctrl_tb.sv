`timescale 1ps / 1ps

module cal_ctrl_tb #(
    parameter int LOCK_WAIT = 128,
    parameter int SETTLE    = 12,
    parameter int QUIET     = 32
);

    localparam longint HALF    = 41667;        // ps, 12 MHz reference
    localparam longint PERIOD  = 2 * HALF;
    localparam longint TAU     = 3000;         // ps, div_late's delay and the slip threshold
    localparam longint WANDER  = 20;           // ps, div about ref in lock, alternating in sign
    localparam longint NOISE   = 10000;        // ps, phase error of a slipped cycle
    localparam int     BITS    = 5;
    localparam int     STEP    = 6;            // cycles for one bit of the search
    localparam int     SEARCH  = BITS * STEP;  // cycles of hold
    localparam int     MID     = 16;           // trim at reset
    localparam int     LIMIT   = LOCK_WAIT + SEARCH + SETTLE + 20;
    localparam int     HELD    = 200;          // cycles in lock before the reference stops
    localparam int     STOPPED = 10;           // periods without the reference

    // In a LOCKED case slip stays low and the search starts at lock. In a NOISY case every
    // cycle slips and the search starts at the time-out. A SLIPPED case slips once in the search.
    typedef enum {LOCKED, NOISY, SLIPPED} mode_t;

    logic       clk      = 1'b0;
    logic       rstn     = 1'b1;
    logic       cmp      = 1'b0;
    logic       slip     = 1'b0;
    logic       div_late = 1'b0;
    logic [4:0] trim;
    logic       hold, pre, cal, half, cmp_clk, ready, rail, lock;
    logic [12:0] cosim_outputs;

    int    failures = 0;
    int    calibrations = 0;
    mode_t mode = LOCKED;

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
        .SETTLE    (SETTLE),
        .QUIET     (QUIET)
    ) dut (
        .clk, .rstn, .cmp, .slip, .div_late, .trim, .hold, .pre, .cal, .half, .cmp_clk, .ready,
        .rail, .lock
    );

    cal_ctrl_cosim #(
        .LOCK_WAIT (LOCK_WAIT),
        .SETTLE    (SETTLE),
        .QUIET     (QUIET)
    ) wrapper (
        .inputs  ({clk, rstn, cmp, slip, div_late}),
        .outputs (cosim_outputs)
    );

    // REFERENCE, DIVIDER AND SLIP
    // The divider runs on through a stopped reference, as the VCO does with the filter held.
    // slip follows each rising edge by tau, so it is stable at the falling edge.
    logic   ref_on = 1'b1;
    longint phase_error = 0;                   // ps, div behind ref
    longint cycle_error = 0;                   // the same with this cycle's wander
    logic   wander_sign = 1'b0;
    int     quiet_run = 0;                     // consecutive quiet falling edges
    event   tick;

    initial forever begin
        #(HALF);
        wander_sign = ~wander_sign;
        cycle_error = phase_error + (wander_sign ? WANDER : -WANDER);
        if (ref_on)
            clk = 1'b1;
        else
            quiet_run = 0;
        -> tick;
        #(HALF);
        clk = 1'b0;
    end

    always @(tick) begin
        longint delay;
        delay = TAU + cycle_error;
        #(delay);
        div_late = 1'b1;
        #(HALF);
        div_late = 1'b0;
    end

    always @(tick) begin
        logic slipped;
        slipped = !ref_on || cycle_error >= TAU || cycle_error <= -TAU;
        #(TAU);
        slip = slipped;
    end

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
    longint last_fall = 0, last_rise = 0, last_div_late = 0;
    longint cal_rise = 0, cal_fall = 0, lock_fall = 0;
    longint pre_rise = 0, hold_rise = 0, hold_fall = 0, cmp_clk_rise = 0;
    int     falls = 0, cal_pulses = 0, half_pulses = 0, pre_pulses = 0, comparisons = 0;
    logic   checking = 1'b0;
    logic [4:0] window_trim;

    always @(negedge clk) begin
        last_fall = $time;
        falls++;
        quiet_run = slip ? 0 : quiet_run + 1;
    end

    always @(posedge clk) last_rise = $time;

    always @(posedge div_late) last_div_late = $time;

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

    // The search starts on the edge that raises lock, or at the time-out when lock never rises
    always @(posedge hold) if (rstn && checking) begin
        hold_rise = $time;
        #1;
        if (mode == NOISY && (falls != LOCK_WAIT || lock))
            fail("lock_wait", $sformatf("(hold rose on falling edge %0d after release, lock %0b)", falls, lock));
        if (mode != NOISY && (falls != QUIET || !lock))
            fail("lock_start", $sformatf("(hold rose on falling edge %0d after release, lock %0b)", falls, lock));
    end

    always @(negedge hold) if (rstn && checking) begin
        hold_fall = $time;
        if ($time - hold_rise != SEARCH * PERIOD)
            fail("hold_width");
    end

    always @(posedge ready) if (rstn && checking)
        if ($time - hold_fall != SETTLE * PERIOD)
            fail("settle", $sformatf("(ready rose %0d cycles after hold fell)", ($time - hold_fall) / PERIOD));

    // LOCK EDGES
    // lock rises on the falling edge that ends QUIET quiet cycles. It falls on a slipped
    // falling edge, or on a div_late edge once the reference is missing.
    always @(posedge lock) if (rstn && checking)
        if ($time != last_fall || quiet_run != QUIET)
            fail("lock_rise", $sformatf("(after %0d quiet cycles)", quiet_run));

    always @(negedge lock) if (rstn && checking) begin
        lock_fall = $time;
        if (!($time == last_fall && slip) && !($time == last_div_late && !ref_on))
            fail("lock_drop");
    end

    always @(negedge clk) if (rstn && checking && slip) begin
        #1;
        if (lock)
            fail("lock_slip");
    end

    // LEVEL CHECKS
    // Sampled a quarter cycle after each edge, once every output has settled.
    always @(posedge clk or negedge clk) if (checking) begin
        #(HALF / 2);
        if (cosim_outputs !== {trim, hold, pre, cal, half, cmp_clk, ready, rail, lock})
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

    // In SLIPPED mode, the cycle that ends on falling edge QUIET + slip_cycle slips.
    task automatic calibrate(int tenths, mode_t case_mode = LOCKED, int slip_cycle = 0);
        int expected = rounded_code(tenths);
        logic [4:0] final_trim;
        logic       final_rail;

        @(posedge clk);
        #(HALF / 2);
        checking = 1'b0;
        rstn = 1'b0;
        imbalance = tenths;
        mode = case_mode;
        phase_error = mode == NOISY ? NOISE : 0;
        @(posedge clk);
        #(HALF / 2);
        if (trim !== 5'd16 || {hold, pre, cal, half, cmp_clk, ready, rail, lock} !== 8'b0)
            fail("reset_values");

        falls = 0;
        quiet_run = 0;
        cal_pulses = 0;
        half_pulses = 0;
        pre_pulses = 0;
        comparisons = 0;
        cal_fall = 0;
        lock_fall = 0;
        checking = 1'b1;
        rstn = 1'b1;
        for (int cycle = 0; cycle < LIMIT && !ready; cycle++) begin
            @(negedge clk);
            #1;
            if (mode == SLIPPED)
                phase_error = falls == QUIET + slip_cycle - 1 ? NOISE : 0;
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
        if (mode == SLIPPED && (falls != QUIET + SEARCH + SETTLE || lock_fall <= hold_rise))
            fail("slip_search", $sformatf("(ready on falling edge %0d, slip in search cycle %0d)", falls, slip_cycle));

        repeat (8) @(negedge clk);
        #1;
        if (!ready || hold || trim !== final_trim || rail !== final_rail)
            fail("after_ready");
    endtask

    // REFERENCE LOSS
    // Follows a locked calibration. The reference stops low after a falling edge, so its
    // last edge of interest is the rising one before.
    task automatic lose_reference();
        logic [4:0] kept_trim;
        logic [2:0] kept_flags;
        longint     last_edge;

        for (int cycle = 0; cycle < HELD; cycle++) begin
            @(negedge clk);
            #1;
            if (!lock)
                fail("lock_held", $sformatf("(on falling edge %0d after ready)", cycle + 9));
        end

        kept_trim = trim;
        kept_flags = {hold, ready, rail};
        ref_on = 1'b0;
        last_edge = last_rise;
        #(STOPPED * PERIOD);
        if (lock || lock_fall - last_edge < PERIOD || lock_fall - last_edge > PERIOD + TAU + 1000)
            fail("lock_loss", $sformatf("(lock %0b, fell %0d ps after the last rising edge)", lock, lock_fall - last_edge));

        falls = 0;
        ref_on = 1'b1;
        for (int cycle = 0; cycle < QUIET + 8 && !lock; cycle++) begin
            @(negedge clk);
            #1;
        end
        if (!lock || falls != QUIET)
            fail("lock_return", $sformatf("(lock %0b on falling edge %0d after the return)", lock, falls));

        repeat (8) @(negedge clk);
        #1;
        if (trim !== kept_trim || {hold, ready, rail} !== kept_flags)
            fail("loss_outputs");
    endtask

    // SEQUENCES
    // The rounding sweep runs in lock. Imbalances from -20 to +20 LSB in tenths cover the
    // DAC's range (-15 to +16 LSB), every half-LSB tie and both rails, then two cases far
    // beyond the range. The time-out and the slips take coarser steps.
    initial begin
        for (int tenths = -200; tenths <= 200; tenths++)
            calibrate(tenths);
        calibrate(-1000);
        calibrate(1000);

        for (int tenths = -200; tenths <= 200; tenths += 10)
            calibrate(tenths, NOISY);

        for (int cycle = 1; cycle <= SEARCH; cycle++)
            calibrate(13 * cycle - 200, SLIPPED, cycle);

        calibrate(37);
        lose_reference();

        $display("%0d calibrations with LOCK_WAIT %0d, SETTLE %0d and QUIET %0d", calibrations, LOCK_WAIT, SETTLE, QUIET);
        foreach (failures_of[check])
            $display("check %s failed %0d times", check, failures_of[check]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
