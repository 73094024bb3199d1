// Calibration controller for co-simulation
`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);

    // Keep one input and one output vector, because the co-simulation bridge reorders ports
    cal_ctrl controller (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .osc     (din[2]),
        .code    (dout[4:0]),
        .eoc     (dout[5]),
        .cal_fail(dout[6]),
        .osc_en  (dout[7]),
        .lf_reset(dout[8]),
        .q_en    (dout[9])
    );

endmodule
