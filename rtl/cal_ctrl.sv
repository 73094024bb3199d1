// RC calibration controller
`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int WAIT_CYCLES = 128,
    parameter int TARGET = 128,
    parameter int PERIODS = 8,
    parameter int TIMEOUT = 2048,
    parameter int SETTLE_CYCLES = 64,
    parameter logic [4:0] FALLBACK = 5'd14,
    parameter int LIMIT_PERCENT = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc,
    output logic [4:0] code,
    output logic       eoc,
    output logic       cal_fail,
    output logic       cal_limit,
    output logic       osc_en,
    output logic       lf_reset,
    output logic       q_en
);

    typedef enum logic [2:0] {
        WAIT_START,
        DISCARD,
        COUNT,
        DECIDE,
        SETTLE,
        DONE
    } state_t;

    state_t      state;
    logic [1:0]  osc_sync;
    logic        osc_last;
    logic        osc_edge;
    logic [11:0] cycles;
    logic [11:0] idle;
    logic [3:0]  edges;
    logic [2:0]  bit_index;
    logic        final_trial;
    logic [4:0]  last_trial;
    logic [4:0]  trial;
    logic [11:0] last_count;

    // Synchronise the oscillator and find its rising edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync <= 2'b00;
            osc_last <= 1'b0;
        end else begin
            osc_sync <= {osc_sync[0], osc};
            osc_last <= osc_sync[1];
        end
    end

    assign osc_edge = osc_sync[1] & ~osc_last;

    // Distance of a count from the target
    function automatic logic [11:0] distance(input logic [11:0] count);
        return (count > 12'(TARGET)) ? count - 12'(TARGET) : 12'(TARGET) - count;
    endfunction

    // Flag a search that ends on a bank end with its count more than LIMIT_PERCENT from the target
    localparam int LIMIT_DISTANCE = (LIMIT_PERCENT * TARGET) / 100;

    function automatic logic beyond_bank(input logic [4:0] final_code, input logic [11:0] count);
        return (final_code == 5'd0 || final_code == 5'd31) && distance(count) > 12'(LIMIT_DISTANCE);
    endfunction

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin : search
        logic [4:0]  kept;
        logic [4:0]  neighbour;
        logic        nearer;
        if (!rst_n) begin
            state       <= WAIT_START;
            cycles      <= '0;
            idle        <= '0;
            edges       <= '0;
            bit_index   <= 3'd4;
            final_trial <= 1'b0;
            last_trial  <= '0;
            trial       <= 5'd16;
            last_count  <= '0;
            code        <= 5'd16;
            eoc         <= 1'b0;
            cal_fail    <= 1'b0;
            cal_limit   <= 1'b0;
            osc_en      <= 1'b0;
            lf_reset    <= 1'b0;
            q_en        <= 1'b0;
        end else begin
            case (state)
                // Start the oscillator and close the loop-filter reset only once reset is released, so
                // that neither runs while the supply and the bias are still rising
                WAIT_START: begin
                    osc_en   <= 1'b1;
                    lf_reset <= 1'b1;
                    cycles <= cycles + 12'd1;
                    if (cycles == 12'(WAIT_CYCLES - 1)) begin
                        state <= DISCARD;
                        idle  <= '0;
                    end
                end

                // Skip the period in which the code changed
                DISCARD: begin
                    idle <= osc_edge ? '0 : idle + 12'd1;
                    if (osc_edge) begin
                        state  <= COUNT;
                        cycles <= '0;
                        edges  <= '0;
                    end
                end

                // Hold the count at its top, because a period between 512 and 2048 cycles would
                // wrap it below the target and keep a bit
                COUNT: begin
                    if (cycles != '1) cycles <= cycles + 12'd1;
                    idle   <= osc_edge ? '0 : idle + 12'd1;
                    if (osc_edge) begin
                        edges <= edges + 4'd1;
                        if (edges == 4'(PERIODS - 1)) state <= DECIDE;
                    end
                end

                DECIDE: begin
                    if (!final_trial) begin
                        // Keep the bit when the oscillator ran fast
                        kept = (cycles < 12'(TARGET)) ? trial : trial & ~(5'd1 << bit_index);
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            trial     <= kept | (5'd1 << (bit_index - 3'd1));
                            code      <= kept | (5'd1 << (bit_index - 3'd1));
                            state     <= DISCARD;
                            idle      <= '0;
                        end else if (kept == 5'd31) begin
                            code      <= kept;
                            cal_limit <= beyond_bank(kept, cycles);
                            state     <= SETTLE;
                            cycles    <= '0;
                        end else begin
                            // Count the neighbour of the last trial on the other side of the target
                            neighbour   = (kept == trial) ? trial + 5'd1 : trial - 5'd1;
                            last_trial  <= trial;
                            last_count  <= cycles;
                            final_trial <= 1'b1;
                            trial       <= neighbour;
                            code        <= neighbour;
                            state       <= DISCARD;
                            idle        <= '0;
                        end
                    end else begin
                        nearer = distance(cycles) < distance(last_count);
                        code      <= nearer ? trial : last_trial;
                        cal_limit <= nearer ? beyond_bank(trial, cycles) : beyond_bank(last_trial, last_count);
                        state     <= SETTLE;
                        cycles    <= '0;
                    end
                end

                // Run the quantizer with the reset still closed, so that the loop filter leaves the rail
                // that the held DAC bit drove it to during the search before its reset opens
                SETTLE: begin
                    osc_en <= 1'b0;
                    q_en   <= 1'b1;
                    cycles <= cycles + 12'd1;
                    if (cycles == 12'(SETTLE_CYCLES - 1)) state <= DONE;
                end

                DONE: begin
                    eoc      <= 1'b1;
                    osc_en   <= 1'b0;
                    lf_reset <= 1'b0;
                end

                default: state <= DONE;
            endcase

            // Give up on a stopped oscillator
            if ((state == DISCARD || state == COUNT) && idle == 12'(TIMEOUT - 1)) begin
                state    <= SETTLE;
                cycles   <= '0;
                code     <= FALLBACK;
                cal_fail <= 1'b1;
            end
        end
    end

endmodule
