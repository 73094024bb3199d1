// Calibration controller reset test
`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real CLOCK_NS = 31.25;
    localparam int  OUTPUTS  = 11;

    logic        clk;
    logic        rst_n;
    logic        osc;
    logic [10:0] dout;
    logic [10:0] unknown = '0;
    int          samples = 0;

    // Controller through its co-simulation wrapper, as the system bench runs it
    cal_ctrl_cosim dut (
        .din ({osc, rst_n, clk}),
        .dout(dout)
    );

    // Flag every output bit that is X or Z
    task automatic mark();
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(dout[i])) unknown[i] = 1'b1;
        end
    endtask

    task automatic sample(input string when);
        samples++;
        mark();
        $display("reset test: %s, outputs %b", when, dout);
    endtask

    initial begin
        // Start with every input unknown, then assert reset with the clock stopped
        clk = 1'bx;
        rst_n = 1'bx;
        osc = 1'bx;
        #10.0;
        rst_n = 1'b0;
        osc = 1'b0;
        #5.0;
        sample("reset asserted, no clock");

        // Run the clock in reset
        clk = 1'b0;
        repeat (8) begin
            #(CLOCK_NS / 2.0) clk = 1'b1;
            #(CLOCK_NS / 2.0) clk = 1'b0;
        end
        sample("reset held for 8 cycles");

        // Release reset between clock edges and run the wait with the oscillator low
        #7.0 rst_n = 1'b1;
        sample("reset released");
        repeat (200) begin
            #(CLOCK_NS / 2.0) clk = 1'b1;
            #(CLOCK_NS / 2.0) clk = 1'b0;
            mark();
        end
        sample("200 cycles after release");

        $display("reset test: %0d samples, unknown outputs %b", samples, unknown);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
