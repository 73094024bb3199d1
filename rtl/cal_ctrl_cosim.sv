// Calibration controller for co-simulation
`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);

    // Keep one input and one output vector, because the co-simulation bridge reorders ports
    cal_ctrl controller (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .osc      (din[2]),
        .code     (dout[4:0]),
        .eoc      (dout[5]),
        .cal_fail (dout[6]),
        .osc_en   (dout[7]),
        .lf_reset (dout[8]),
        .q_en     (dout[9]),
        .cal_limit(dout[10])
    );

    // Report the search as it runs, because a transistor-level calibration takes many minutes
    always @(posedge din[0]) begin
        if (din[1] && controller.state == controller.DECIDE)
            $display("cal_ctrl: %.2f us: code %0d counted %0d", $realtime / 1000.0, controller.trial,
                     controller.cycles);
        if (din[1] && controller.state == controller.SETTLE && controller.cycles == 12'd0)
            $display("cal_ctrl: %.2f us: search ended on code %0d, cal_fail %b, cal_limit %b",
                     $realtime / 1000.0, controller.code, controller.cal_fail, controller.cal_limit);
        if (din[1] && controller.state == controller.DONE && !controller.eoc)
            $display("cal_ctrl: %.2f us: eoc", $realtime / 1000.0);
    end

endmodule
