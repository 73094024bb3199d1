// Calibration oscillator model
`timescale 1ns / 1ps

module relax_osc (
    input  logic       en,
    input  logic [4:0] code,
    output logic       osc
);

    // Corner parameters, overridden by plusargs from the block runs
    real tau_unit_ns = 1.742;  // R_in C_u, two R_u of 10.0 kOhm on one 87.1 fF unit
    real tap_ratio   = 1.50;   // V_th over the loaded drive at R_in
    real delay_ns    = 6.71;   // relax delay t_d, mean of both trips
    real ugb_mhz     = 97.0;   // opamp unity-gain frequency f_u
    real rc_scale    = 1.0;    // R C against the design value, for testbenches

    logic running;

    initial begin
        void'($value$plusargs("tau_unit_ns=%f", tau_unit_ns));
        void'($value$plusargs("tap_ratio=%f", tap_ratio));
        void'($value$plusargs("relax_delay_ns=%f", delay_ns));
        void'($value$plusargs("ugb_mhz=%f", ugb_mhz));
        void'($value$plusargs("rc_scale=%f", rc_scale));
    end

    // T_osc = 4 r (tau1 + 1/w_u) + 4 (t_d + 1/w_u), with tau1 = R_in C_u (31 + code)
    function automatic real period_ns();
        real tau1_ns;
        real lag_ns;
        tau1_ns = rc_scale * tau_unit_ns * (31.0 + real'(code));
        lag_ns  = 1.0e3 / (2.0 * 3.14159265358979 * ugb_mhz);
        return 4.0 * tap_ratio * (tau1_ns + lag_ns) + 4.0 * (delay_ns + lag_ns);
    endfunction

    // Start from the middle of the window, so the first ramp takes a quarter period
    always begin
        running = 1'b0;
        wait (en === 1'b1);
        #(period_ns() / 4.0);
        while (en === 1'b1) begin
            running = ~running;
            #(period_ns() / 2.0);
        end
    end

    // Force the output low as soon as the enable falls
    assign osc = running & (en === 1'b1);

endmodule
