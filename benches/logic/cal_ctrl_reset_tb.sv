`timescale 1ps / 1ps

module cal_ctrl_reset_tb;

    localparam longint HALF  = 41667;          // ps, 12 MHz reference
    localparam longint TAU   = 3000;           // ps, div_late's delay
    localparam int     QUIET = 32;
    localparam int     LIMIT = 128 + 30 + 12 + 20;

    logic        clk = 1'b0;
    logic        rstn = 1'b1;
    logic        clock_on = 1'b0;
    logic        cmp;
    logic        slip = 1'b0;
    logic        div_late;
    logic [12:0] outputs;                      // trim[4:0] hold pre cal half cmp_clk ready rail lock
    int          failures = 0;
    int          target = 11;

    wire [4:0] trim    = outputs[12:8];
    wire       cmp_clk = outputs[3];
    wire       ready   = outputs[2];

    // The wrapper is the netlist that d_cosim runs, so an output bit that it leaves
    // unconnected shows here as z.
    cal_ctrl_cosim dut (
        .inputs  ({clk, rstn, cmp, slip, div_late}),
        .outputs (outputs)
    );

    always #(HALF) if (clock_on) clk = ~clk;

    // PHASE DETECTOR
    // The loop is quiet. slip is unknown for tau after each rising edge, while the phase
    // detector samples, so an output computed from it there turns unknown.
    assign #(TAU) div_late = clk;

    always @(posedge clk) begin
        slip = 1'bx;
        #(TAU);
        slip = 1'b0;
    end

    // COMPARATOR
    // cmp is unknown except while cmp_clk is high, so that an output computed from cmp
    // outside the decision turns unknown. Icarus takes the else branch of an if on an
    // unknown value, so a condition on cmp is not caught this way.
    always @(cmp_clk)
        cmp = cmp_clk === 1'b1 ? (trim > 5'(target)) : 1'bx;

    task automatic check(string where);
        if ((^outputs) === 1'bx) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %s at %0t ps: outputs %b", where, $time, outputs);
        end
    endtask

    task automatic check_reset_values(string where);
        check(where);
        if (outputs !== {5'd16, 8'b0}) begin
            failures++;
            $display("FAIL %s at %0t ps: outputs %b are not the reset values", where, $time, outputs);
        end
    endtask

    // CHECK ON EVERY CHANGE AND EDGE
    always @(outputs) #1 check("output change");

    always @(posedge clk or negedge clk) begin
        #(HALF / 2);
        check("clock edge");
    end

    task automatic run_to_ready(string where);
        int cycle;
        for (cycle = 0; cycle < LIMIT && ready !== 1'b1; cycle++)
            @(negedge clk);
        #1;
        if (ready !== 1'b1 || trim !== 5'(target)) begin
            failures++;
            $display("FAIL %s: ready %b, trim %0d, expected %0d", where, ready, trim, target);
        end
        repeat (20) @(negedge clk);
        check(where);
    endtask

    initial begin
        // RESET WITHOUT A CLOCK
        #10000;
        rstn = 1'b0;
        #10000;
        check_reset_values("reset with the clock stopped");

        // RESET WITH THE CLOCK RUNNING
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        check_reset_values("reset with the clock running");
        rstn = 1'b1;
        run_to_ready("first calibration");

        // RESET IN THE MIDDLE OF THE SEARCH
        target = 20;
        @(posedge clk);
        #(HALF / 2);
        rstn = 1'b0;
        #(HALF);
        check_reset_values("reset after ready");
        rstn = 1'b1;
        repeat (QUIET + 14) @(negedge clk);
        #(HALF / 2);
        rstn = 1'b0;
        #1;
        check_reset_values("reset during the search");
        repeat (3) @(posedge clk);
        rstn = 1'b1;
        run_to_ready("second calibration");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
