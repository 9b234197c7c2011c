// Co-simulation wrapper of cal_ctrl for d_cosim: one input and one output vector.
module cal_ctrl_cosim #(
    parameter integer LOCK_WAIT = 128,
    parameter integer SETTLE    = 36
) (
    input  wire [2:0]  inputs,       // ref rstn cmp
    output wire [11:0] outputs       // trim[4:0] hold pre cal half cmp_clk ready rail
);

    cal_ctrl #(
        .LOCK_WAIT (LOCK_WAIT),
        .SETTLE    (SETTLE)
    ) core (
        .clk     (inputs[2]),
        .rstn    (inputs[1]),
        .cmp     (inputs[0]),
        .trim    (outputs[11:7]),
        .hold    (outputs[6]),
        .pre     (outputs[5]),
        .cal     (outputs[4]),
        .half    (outputs[3]),
        .cmp_clk (outputs[2]),
        .ready   (outputs[1]),
        .rail    (outputs[0])
    );

endmodule
