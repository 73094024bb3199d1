// Calibrate-and-convert testbench of the modulator model
`timescale 1ns / 1ps

module modulator_tb;

    // Run settings
    real   period_ns    = 31.25;
    real   amplitude_v  = 0.25;     // differential peak at the sensor
    real   frequency_hz = 50.0e3;
    real   offset_v     = 0.0;      // differential DC at the sensor
    int    cycles       = 65536;
    int    settle       = 64;
    int    held_code    = -1;       // bank code for the conversion, -1 keeps the calibrated one
    string bits_file    = "bits.txt";

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       osc;
    logic [4:0] cal_code;
    logic [4:0] bank_code;
    logic       eoc, cal_fail, osc_en, lf_reset;
    logic       q, bs;
    real        vin = 0.0;

    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("amplitude_v=%f", amplitude_v));
        void'($value$plusargs("frequency_hz=%f", frequency_hz));
        void'($value$plusargs("offset_v=%f", offset_v));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("held_code=%d", held_code));
        void'($value$plusargs("bits_file=%s", bits_file));
    end

    // Clock, and reset released after four cycles
    always #(period_ns / 2.0) clk = ~clk;

    initial begin
        #(4.0 * period_ns + 1.0);
        rst_n = 1'b1;
    end

    // Sensor, updated every half nanosecond
    always begin
        #0.5;
        vin = offset_v + amplitude_v * $sin(2.0 * 3.14159265358979 * frequency_hz * $realtime * 1.0e-9);
    end

    cal_ctrl controller (
        .clk     (clk),
        .rst_n   (rst_n),
        .osc     (osc),
        .code    (cal_code),
        .eoc     (eoc),
        .cal_fail(cal_fail),
        .osc_en  (osc_en),
        .lf_reset(lf_reset)
    );

    relax_osc oscillator (
        .en  (osc_en),
        .code(cal_code),
        .osc (osc)
    );

    assign bank_code = (held_code >= 0 && eoc) ? 5'(held_code) : cal_code;

    rcdsm_loop loop (
        .clk     (clk),
        .lf_reset(lf_reset),
        .code    (bank_code),
        .vin     (vin),
        .q       (q),
        .bs      (bs)
    );

    // Calibrate, settle, then write one bit a cycle
    initial begin : convert
        int file;
        int ones;
        wait (eoc === 1'b1);
        $display("model: calibration ended at %0.3f us with code %0d, cal_fail %0d",
                 $realtime / 1.0e3, cal_code, cal_fail);
        $display("cal_code = %0d", cal_code);
        $display("cal_fail = %0d", cal_fail);
        $display("model: converting at code %0d", bank_code);
        repeat (settle) @(posedge clk);

        file = $fopen(bits_file, "w");
        if (file == 0) begin
            $display("model: cannot open %s", bits_file);
            $fatal(1);
        end
        ones = 0;
        repeat (cycles) begin
            @(posedge clk);
            $fwrite(file, "%0d\n", bs);
            ones += int'(bs);
        end
        $fclose(file);
        $display("model: %0d bits written, %0d ones", cycles, ones);
        $finish;
    end

endmodule
