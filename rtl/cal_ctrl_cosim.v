// Co-simulation wrapper of cal_ctrl for d_cosim: one input and one output vector.
module cal_ctrl_cosim #(
    parameter integer LOCK_WAIT = 128,
    parameter integer SETTLE    = 12,
    parameter integer QUIET     = 32
) (
    input  wire [4:0]  inputs,       // ref rstn cmp slip div_late
    output wire [12:0] outputs       // trim[4:0] hold pre cal half cmp_clk ready rail lock
);

    cal_ctrl #(
        .LOCK_WAIT (LOCK_WAIT),
        .SETTLE    (SETTLE),
        .QUIET     (QUIET)
    ) core (
        .clk      (inputs[4]),
        .rstn     (inputs[3]),
        .cmp      (inputs[2]),
        .slip     (inputs[1]),
        .div_late (inputs[0]),
        .trim     (outputs[12:8]),
        .hold     (outputs[7]),
        .pre      (outputs[6]),
        .cal      (outputs[5]),
        .half     (outputs[4]),
        .cmp_clk  (outputs[3]),
        .ready    (outputs[2]),
        .rail     (outputs[1]),
        .lock     (outputs[0])
    );

endmodule
