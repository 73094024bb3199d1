// Modulator loop model
`timescale 1ns / 1ps

module rcdsm_loop (
    input  logic       clk,
    input  logic       lf_reset,
    input  logic       q_en,
    input  logic [4:0] code,
    input  real        vin,
    output logic       q,
    output logic       bs,
    output real        x2_decided
);

    // Corner parameters, overridden by plusargs from the block runs
    real r_unit_kohm   = 10.0;    // R_u, one res_high_po unit
    real c_unit_ff     = 87.1;    // C_u, one bank unit
    real r_source_ohm  = 500.0;   // sensor source, each side
    real cz_units      = 3.4;     // C_z across R_z, in bank units
    real i1_ua         = 12.5;    // DAC1 current, each side
    real i2_ua         = 4.55;    // DAC2 current, each side
    real gain_db       = 66.0;    // opamp DC gain
    real ugb_mhz       = 100.0;   // opamp gain-bandwidth
    real swing_v       = 1.3;     // differential output limit, each polarity
    real dac_delay_rise_ns  = 0.60;  // falling clock to DAC1's equivalent step, bit rising
    real dac_delay_fall_ns  = 0.60;  // the same, bit falling
    real dac2_delay_rise_ns = 0.60;  // the same for DAC2
    real dac2_delay_fall_ns = 0.60;
    real extra_delay_ns = 0.0;    // loop delay added for the delay sweep
    real cmp_offset_mv = 0.0;     // comparator offset, input-referred
    real cmp_delay_ns  = 0.62;    // rising clock to a valid decision
    real noise_nv      = 0.0;     // input-referred thermal noise density, differential
    real dac_white_nv  = 0.0;     // DAC noise, white part, input-referred
    real step_ns       = 0.5;     // integration step
    int  seed          = 1;

    // Loop elements
    real r_in;    // int1 input resistor with the source, each side
    real r2;      // int2 input resistor
    real r_z;     // int2 virtual ground to bank
    real c_z;
    real c_unit;
    real i1;
    real i2;
    real a0;
    real w_u;

    // State: bank voltages, R_z voltage and differential outputs
    real vc1, x1, vz, vc2, x2;
    real state_time;
    real drive1;      // DAC1 sign, +1 while the latched bit is 1
    real drive2;      // DAC2 sign
    real vin_held;
    real noise;
    longint unsigned random_state;

    // DAC noise, a one-pole process at each corner of 100 Hz times 10^(k/2) plus a white part
    localparam int FLICKER_SOURCES = 11;
    real dac_flicker_nv[FLICKER_SOURCES];
    real flicker_decay[FLICKER_SOURCES];
    real flicker_kick[FLICKER_SOURCES];
    real flicker[FLICKER_SOURCES];
    real dac_noise;

    initial begin
        void'($value$plusargs("r_unit_kohm=%f", r_unit_kohm));
        void'($value$plusargs("c_unit_ff=%f", c_unit_ff));
        void'($value$plusargs("r_source_ohm=%f", r_source_ohm));
        void'($value$plusargs("cz_units=%f", cz_units));
        void'($value$plusargs("i1_ua=%f", i1_ua));
        void'($value$plusargs("i2_ua=%f", i2_ua));
        void'($value$plusargs("gain_db=%f", gain_db));
        void'($value$plusargs("ugb_mhz=%f", ugb_mhz));
        void'($value$plusargs("swing_v=%f", swing_v));
        void'($value$plusargs("dac_delay_rise_ns=%f", dac_delay_rise_ns));
        void'($value$plusargs("dac_delay_fall_ns=%f", dac_delay_fall_ns));
        void'($value$plusargs("dac2_delay_rise_ns=%f", dac2_delay_rise_ns));
        void'($value$plusargs("dac2_delay_fall_ns=%f", dac2_delay_fall_ns));
        void'($value$plusargs("extra_delay_ns=%f", extra_delay_ns));
        void'($value$plusargs("cmp_offset_mv=%f", cmp_offset_mv));
        void'($value$plusargs("cmp_delay_ns=%f", cmp_delay_ns));
        void'($value$plusargs("noise_nv=%f", noise_nv));
        void'($value$plusargs("dac_white_nv=%f", dac_white_nv));
        void'($value$plusargs("step_ns=%f", step_ns));
        for (int k = 0; k < FLICKER_SOURCES; k++) begin
            dac_flicker_nv[k] = 0.0;
            void'($value$plusargs($sformatf("dac_flicker%0d_nv=%%f", k), dac_flicker_nv[k]));
        end
        void'($value$plusargs("seed=%d", seed));

        r_in   = 2.0 * r_unit_kohm * 1.0e3 + r_source_ohm;
        r2     = 3.0 * r_unit_kohm * 1.0e3;
        r_z    = 0.6 * r_unit_kohm * 1.0e3;
        c_unit = c_unit_ff * 1.0e-15;
        c_z    = cz_units * c_unit;
        i1     = i1_ua * 1.0e-6;
        i2     = i2_ua * 1.0e-6;
        a0     = 10.0 ** (gain_db / 20.0);
        w_u    = 2.0 * 3.14159265358979 * ugb_mhz * 1.0e6;
        random_state = 64'h9e3779b97f4a7c15 ^ longint'(seed);

        vc1 = 0.0; x1 = 0.0; vz = 0.0; vc2 = 0.0; x2 = 0.0;
        state_time = 0.0;
        drive1 = -1.0;
        drive2 = -1.0;
        vin_held = 0.0;
        noise = 0.0;
        dac_noise = 0.0;

        // Start each DAC noise process from its stationary spread
        // A one-pole process of density D below its corner w_k has a variance of D^2 w_k / 4.
        for (int k = 0; k < FLICKER_SOURCES; k++) begin
            real corner, spread;
            corner = 2.0 * 3.14159265358979 * 100.0 * 10.0 ** (real'(k) / 2.0);
            spread = dac_flicker_nv[k] * 1.0e-9 * $sqrt(corner / 4.0);
            flicker_decay[k] = $exp(-corner * step_ns * 1.0e-9);
            flicker_kick[k] = spread * $sqrt(1.0 - flicker_decay[k] ** 2);
            flicker[k] = spread * gaussian();
        end
        q = 1'b0;
        bs = 1'b0;
        x2_decided = 0.0;
    end

    // Draw one standard normal sample from a seeded xorshift generator
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    function automatic real limit(input real value);
        if (value > swing_v) return swing_v;
        if (value < -swing_v) return -swing_v;
        return value;
    endfunction

    // Loop equations, differential voltages, elements of one side
    // int1: C1 from vg1 to x1, and the opamp x1 = -A(s) vg1 with one pole at w_u / A0.
    // int2: R_z with C_z from vg2 to bk, C2 from bk to x2. DAC1 pulls I1 from vg1 while the
    // bit is 1, and DAC2 pushes I2 into vg2, so both feedbacks subtract after the two inversions.
    task automatic slopes(
        input  real s_vc1, s_x1, s_vz, s_vc2, s_x2, c1, c2,
        output real d_vc1, d_x1, d_vz, d_vc2, d_x2
    );
        real vg1, vg2, i_int1, i_int2;
        vg1    = s_vc1 + s_x1;
        i_int1 = (vin_held + noise + drive1 * dac_noise - vg1) / r_in - 2.0 * drive1 * i1;
        d_vc1  = i_int1 / c1;
        d_x1   = -w_u * (s_x1 / a0 + vg1);

        vg2    = s_vz + s_vc2 + s_x2;
        i_int2 = (s_x1 - vg2) / r2 + 2.0 * drive2 * i2;
        d_vz   = (i_int2 - s_vz / r_z) / c_z;
        d_vc2  = i_int2 / c2;
        d_x2   = -w_u * (s_x2 / a0 + vg2);
    endtask

    // Take one fourth-order Runge-Kutta step of h seconds
    task automatic runge_kutta(input real h);
        real c1, c2;
        real k1[5], k2[5], k3[5], k4[5];
        c1 = (31.0 + real'(code)) * c_unit;
        c2 = c1;
        slopes(vc1, x1, vz, vc2, x2, c1, c2, k1[0], k1[1], k1[2], k1[3], k1[4]);
        slopes(vc1 + h / 2 * k1[0], x1 + h / 2 * k1[1], vz + h / 2 * k1[2], vc2 + h / 2 * k1[3],
               x2 + h / 2 * k1[4], c1, c2, k2[0], k2[1], k2[2], k2[3], k2[4]);
        slopes(vc1 + h / 2 * k2[0], x1 + h / 2 * k2[1], vz + h / 2 * k2[2], vc2 + h / 2 * k2[3],
               x2 + h / 2 * k2[4], c1, c2, k3[0], k3[1], k3[2], k3[3], k3[4]);
        slopes(vc1 + h * k3[0], x1 + h * k3[1], vz + h * k3[2], vc2 + h * k3[3],
               x2 + h * k3[4], c1, c2, k4[0], k4[1], k4[2], k4[3], k4[4]);
        vc1 += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]);
        x1  += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]);
        vz  += h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2]);
        vc2 += h / 6 * (k1[3] + 2 * k2[3] + 2 * k3[3] + k4[3]);
        x2  += h / 6 * (k1[4] + 2 * k2[4] + 2 * k3[4] + k4[4]);

        // Hold each output at its limit
        x1 = limit(x1);
        x2 = limit(x2);
    endtask

    // Bring the state up to the present time in steps of at most step_ns
    task automatic advance();
        real now, span;
        now = $realtime;
        if (lf_reset) begin
            vc1 = 0.0; x1 = 0.0; vz = 0.0; vc2 = 0.0; x2 = 0.0;
            state_time = now;
            return;
        end
        while (now - state_time > 1.0e-6) begin
            span = (now - state_time < step_ns) ? now - state_time : step_ns;
            runge_kutta(span * 1.0e-9);
            state_time += span;
        end
    endtask

    // Integrate on a fixed step and draw new noise samples for the next one
    // A white density e_n held for h seconds has a variance of e_n^2 / (2 h). The DAC noise
    // follows the bit, because the cell swaps its source and sink between the two sides.
    always begin
        #(step_ns);
        advance();
        vin_held = vin;
        noise = noise_nv * 1.0e-9 * $sqrt(1.0 / (2.0 * step_ns * 1.0e-9)) * gaussian();
        dac_noise = dac_white_nv * 1.0e-9 * $sqrt(1.0 / (2.0 * step_ns * 1.0e-9)) * gaussian();
        for (int k = 0; k < FLICKER_SOURCES; k++) begin
            flicker[k] = flicker_decay[k] * flicker[k] + flicker_kick[k] * gaussian();
            dac_noise += flicker[k];
        end
    end

    // Track the clock's high time, which places the DAC edge
    real rise_time = 0.0;
    real half_period = 15.625;

    always @(negedge clk) half_period = $realtime - rise_time;

    // Decide at the rising clock, and switch each DAC half a period later plus its own delay
    // The latch is transparent while the clock is low, so a decision later than the falling
    // edge passes straight through. A negative extra delay moves the edges ahead of the falling
    // clock, but never ahead of the decision. Each delay is the charge-equivalent one for the
    // direction of the bit, because unequal rising and falling delays add an error at the input
    // that the loop does not shape. x2_decided follows bs, so both hold the same decision from
    // DAC1's edge to the next one.
    always @(posedge clk) begin : quantizer
        logic decision;
        real  start, switch1, switch2, first, last, level;
        real  x2_sampled;
        rise_time = $realtime;
        advance();
        x2_sampled = x2;

        // Hold the last decision while the controller stops the quantizer
        decision = q_en ? (x2 + cmp_offset_mv * 1.0e-3 > 0.0) : q;
        #(cmp_delay_ns);
        q = decision;
        level = q ? 1.0 : -1.0;
        start = ((cmp_delay_ns > half_period) ? cmp_delay_ns : half_period) + extra_delay_ns;
        switch1 = start + (q ? dac_delay_rise_ns : dac_delay_fall_ns);
        switch2 = start + (q ? dac2_delay_rise_ns : dac2_delay_fall_ns);
        if (switch1 < cmp_delay_ns) switch1 = cmp_delay_ns;
        if (switch2 < cmp_delay_ns) switch2 = cmp_delay_ns;
        first = (switch1 < switch2) ? switch1 : switch2;
        last = (switch1 < switch2) ? switch2 : switch1;

        // Switch the earlier DAC, then the later one
        if (first > cmp_delay_ns) #(first - cmp_delay_ns);
        advance();
        if (switch1 == first) begin
            drive1 = level;
            bs = q;
            x2_decided = x2_sampled;
        end
        if (switch2 == first) drive2 = level;
        if (last > first) begin
            #(last - first);
            advance();
            drive1 = level;
            drive2 = level;
            bs = q;
            x2_decided = x2_sampled;
        end
    end

endmodule
