`timescale 1ns / 1ps

// Trim search for the duty corrector. From mid-scale the trim moves against the comparator's
// decision by 32, 16, 8, 4 and 2 codes, then by single codes for as long as it is enabled, so it
// ends dithering between the two codes on either side of 50% duty. settled rises when a single-code
// step is undone by the next one. The comparator decides on the rising edge of clk, so the trim
// steps on the falling edge and the sensor has the rest of the period to follow it.
module duty_trim_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       duty_hi,
    output logic [6:0] trim,
    output logic       settled
);

    localparam logic [6:0] MID_SCALE = 7'd64;
    localparam logic [2:0] FIRST_LEVEL = 3'd5;

    logic [2:0] level;
    logic       single_seen;
    logic       last_hi;
    logic [6:0] step;
    logic [7:0] raised;
    logic [6:0] lowered;
    logic [6:0] next_trim;

    // step of 2^level codes, clamped at both ends of the range
    assign step = 7'd1 << level;
    assign raised = {1'b0, trim} + {1'b0, step};
    assign lowered = (trim > step) ? trim - step : 7'd0;
    assign next_trim = duty_hi ? lowered : (raised[7] ? 7'd127 : raised[6:0]);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= MID_SCALE;
            level <= FIRST_LEVEL;
            single_seen <= 1'b0;
            last_hi <= 1'b0;
            settled <= 1'b0;
        end else if (!enable) begin
            trim <= MID_SCALE;
            level <= FIRST_LEVEL;
            single_seen <= 1'b0;
            last_hi <= 1'b0;
            settled <= 1'b0;
        end else begin
            trim <= next_trim;
            last_hi <= duty_hi;
            if (level != 3'd0) begin
                level <= level - 3'd1;
            end else begin
                single_seen <= 1'b1;
                if (single_seen && duty_hi != last_hi)
                    settled <= 1'b1;
            end
        end
    end

endmodule
