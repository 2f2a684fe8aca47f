// Co-simulation shell: one input and one output vector, as ngspice's d_cosim wants them.
`timescale 1ns / 1ps

// The transistor run proves the sequence, not the code, so its windows and waits are short. The product's
// 128-cycle wake-up wait is shown on its own by the wake-up bench.
module offset_cal_cosim #(
    parameter int WINDOW = 32,
    parameter int SETTLE = 4,
    parameter int WAKE   = 8
) (
    input  logic [3:0] pins_in,   // {clk, rst_n, start, comp_bit}
    output logic [6:0] pins_out   // {done, short, trim[4:0]}
);

    offset_cal #(.WINDOW(WINDOW), .SETTLE(SETTLE), .WAKE(WAKE)) calibration (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .start    (pins_in[1]),
        .comp_bit (pins_in[0]),
        .done     (pins_out[6]),
        .short    (pins_out[5]),
        .trim     (pins_out[4:0])
    );

endmodule
