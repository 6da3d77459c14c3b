`timescale 1ns / 1ps

// Trim search for the duty corrector. The coarse code (trim[6:4]) is found by successive approximation
// with the fine code at 0, and the fine code (trim[3:0]) then moves against the comparator by 4, 2 and
// single codes, stepping the coarse code from the fine middle only when it runs off either end. A decision
// that turns after a single step freezes the trim, which re-arms only after REARM_DECISIONS contrary
// decisions in a row. The comparator decides on the rising edge of clk, so the trim steps on the falling
// edge and the sensor has the rest of the period to follow it. The trim driver's legs take the fine bits
// and the complements of a thermometer code of the coarse bits straight from registers, which change on
// that edge only. With enable low the trim returns to mid-scale (code 64) on the next falling edge.
module duty_trim_counter #(
    // Four decisions span 320 ns, over ten of the sensor's time constants, so a disturbance that the
    // sensor forgets within three decisions never moves a frozen trim. Near 50% the comparator's
    // kickback makes single contrary decisions normal at a frozen code.
    parameter int REARM_DECISIONS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       duty_hi,
    output logic [6:0] trim,
    output logic [7:1] therm_n,
    output logic       settled
);

    localparam logic [2:0] COARSE_MIDDLE = 3'd4;
    localparam logic [3:0] FINE_MIDDLE = 4'd8;

    typedef enum logic [1:0] {COARSE, FINE, FROZEN} phase_t;

    phase_t     phase;
    logic [2:0] coarse, coarse_bit, next_coarse;
    logic [3:0] fine, next_fine, fine_step;
    logic [1:0] level;
    logic       single_seen, last_hi, frozen_hi, wrapped;
    logic [2:0] contrary;

    assign trim = {coarse, fine};

    // thermometer line k is high from coarse code k up
    function automatic logic [7:1] thermometer(input logic [2:0] value);
        for (int k = 1; k <= 7; k++)
            thermometer[k] = value >= 3'(k);
    endfunction

    // fine step of 4, 2 or 1 codes against the decision; a single step past either end of the fine
    // range moves the coarse code instead and restarts the fine code from its middle
    assign fine_step = 4'd1 << level;

    always_comb begin
        next_coarse = coarse;
        next_fine = fine;
        wrapped = 1'b0;
        if (duty_hi) begin
            if (fine >= fine_step) begin
                next_fine = fine - fine_step;
            end else if (level != 2'd0) begin
                next_fine = 4'd0;
            end else begin
                wrapped = 1'b1;
                if (coarse != 3'd0) begin
                    next_coarse = coarse - 3'd1;
                    next_fine = FINE_MIDDLE;
                end
            end
        end else begin
            if ({1'b0, fine} + {1'b0, fine_step} <= 5'd15) begin
                next_fine = fine + fine_step;
            end else if (level != 2'd0) begin
                next_fine = 4'd15;
            end else begin
                wrapped = 1'b1;
                if (coarse != 3'd7) begin
                    next_coarse = coarse + 3'd1;
                    next_fine = FINE_MIDDLE;
                end
            end
        end
    end

    // The coarse code is worked out in coarse_new first, so that its thermometer register takes the same
    // value on the same edge.
    always_ff @(negedge clk or negedge rst_n) begin : step
        logic [2:0] coarse_new;

        if (!rst_n) begin
            phase <= COARSE;
            coarse <= COARSE_MIDDLE;
            therm_n <= ~thermometer(COARSE_MIDDLE);
            coarse_bit <= COARSE_MIDDLE;
            fine <= '0;
            level <= 2'd2;
            single_seen <= 1'b0;
            last_hi <= 1'b0;
            frozen_hi <= 1'b0;
            contrary <= '0;
            settled <= 1'b0;
        end else begin
            coarse_new = coarse;
            if (!enable) begin
                phase <= COARSE;
                coarse_new = COARSE_MIDDLE;
                coarse_bit <= COARSE_MIDDLE;
                fine <= '0;
                level <= 2'd2;
                single_seen <= 1'b0;
                last_hi <= 1'b0;
                frozen_hi <= 1'b0;
                contrary <= '0;
                settled <= 1'b0;
            end else begin
                last_hi <= duty_hi;
                case (phase)
                    // successive approximation: drop the trial bit if the duty is high, then try the next
                    COARSE: begin
                        if (coarse_bit == 3'd1) begin
                            coarse_new = duty_hi ? coarse & ~coarse_bit : coarse;
                            fine <= FINE_MIDDLE;
                            phase <= FINE;
                        end else begin
                            coarse_new = (duty_hi ? coarse & ~coarse_bit : coarse) | (coarse_bit >> 1);
                            coarse_bit <= coarse_bit >> 1;
                        end
                    end

                    // a decision that turns after a single step freezes the trim where it is
                    FINE: begin
                        if (level == 2'd0 && single_seen && duty_hi != last_hi) begin
                            phase <= FROZEN;
                            frozen_hi <= duty_hi;
                            contrary <= '0;
                            settled <= 1'b1;
                        end else begin
                            coarse_new = next_coarse;
                            fine <= next_fine;
                            if (level != 2'd0)
                                level <= level - 2'd1;
                            single_seen <= level == 2'd0 && !wrapped;
                        end
                    end

                    // hold the code until REARM_DECISIONS decisions in a row say the other way, then step
                    FROZEN: begin
                        if (duty_hi == frozen_hi) begin
                            contrary <= '0;
                        end else if (contrary == 3'(REARM_DECISIONS - 1)) begin
                            phase <= FINE;
                            coarse_new = next_coarse;
                            fine <= next_fine;
                            single_seen <= 1'b0;
                            settled <= 1'b0;
                            contrary <= '0;
                        end else begin
                            contrary <= contrary + 3'd1;
                        end
                    end

                    default: phase <= COARSE;
                endcase
            end
            coarse <= coarse_new;
            therm_n <= ~thermometer(coarse_new);
        end
    end

endmodule
