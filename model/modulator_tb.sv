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
    string x2_file      = "";       // x2 at the decision of each bit written, when named

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       osc;
    logic [4:0] cal_code;
    logic [4:0] bank_code;
    logic       eoc, cal_fail, cal_limit, osc_en, lf_reset, q_en;
    logic       q, bs;
    real        vin = 0.0;
    real        x2_decided;

    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("amplitude_v=%f", amplitude_v));
        void'($value$plusargs("frequency_hz=%f", frequency_hz));
        void'($value$plusargs("offset_v=%f", offset_v));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("held_code=%d", held_code));
        void'($value$plusargs("bits_file=%s", bits_file));
        void'($value$plusargs("x2_file=%s", x2_file));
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
        .clk      (clk),
        .rst_n    (rst_n),
        .osc      (osc),
        .code     (cal_code),
        .eoc      (eoc),
        .cal_fail (cal_fail),
        .cal_limit(cal_limit),
        .osc_en   (osc_en),
        .lf_reset (lf_reset),
        .q_en     (q_en)
    );

    relax_osc oscillator (
        .en  (osc_en),
        .code(cal_code),
        .osc (osc)
    );

    assign bank_code = (held_code >= 0 && eoc) ? 5'(held_code) : cal_code;

    rcdsm_loop loop (
        .clk       (clk),
        .lf_reset  (lf_reset),
        .q_en      (q_en),
        .code      (bank_code),
        .vin       (vin),
        .q         (q),
        .bs        (bs),
        .x2_decided(x2_decided)
    );

    // Calibrate, settle, then write one bit a cycle
    initial begin : convert
        int file;
        int x2_handle;
        int ones;
        wait (eoc === 1'b1);
        $display("model: calibration ended at %0.3f us with code %0d, cal_fail %0d, cal_limit %0d",
                 $realtime / 1.0e3, cal_code, cal_fail, cal_limit);
        $display("cal_code = %0d", cal_code);
        $display("cal_fail = %0d", cal_fail);
        $display("cal_limit = %0d", cal_limit);
        $display("model: converting at code %0d", bank_code);
        repeat (settle) @(posedge clk);

        file = $fopen(bits_file, "w");
        if (file == 0) begin
            $display("model: cannot open %s", bits_file);
            $fatal(1);
        end
        x2_handle = 0;
        if (x2_file != "") begin
            x2_handle = $fopen(x2_file, "w");
            if (x2_handle == 0) begin
                $display("model: cannot open %s", x2_file);
                $fatal(1);
            end
        end
        ones = 0;
        repeat (cycles) begin
            @(posedge clk);
            $fwrite(file, "%0d\n", bs);
            if (x2_handle != 0) $fwrite(x2_handle, "%.6e\n", x2_decided);
            ones += int'(bs);
        end
        $fclose(file);
        if (x2_handle != 0) $fclose(x2_handle);
        $display("model: %0d bits written, %0d ones", cycles, ones);
        $finish;
    end

endmodule
