`timescale 1ns/1ps

// Sets the 7-bit pump code (0.5 uA a step). Before the gain count the code comes from a band
// table scaled by N, so that the legs are biased early. After the gain count it
// is trimmed to hold Icp Kvco / N: the count difference between the two VCAL taps at N = 8
// is proportional to Kvco, so the code is GAIN_SCALE N / difference, worked out by a
// restoring division over 16 REF cycles. The offset scale rises one step at N of 17 or less.
module pump_gain #(
    // Code 26 (13 uA) at N = 20 for a difference of 42 counts: 2.5 GHz/V over taps k and
    // k + 2, which bias_gen places 0.0586 VDD apart (0.105 V at 1.8 V), counted 64 REF cycles
    // at N = 8. Scaled by 16 for the rounding.
    parameter int GAIN_SCALE = 219
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       load_table,
    input  logic       trim_start,
    input  logic [3:0] band,
    input  logic [6:0] ratio_quarters,
    input  logic [4:0] integer_part,
    input  logic [9:0] count_difference,
    output logic [6:0] code,
    output logic [1:0] offset_scale,
    output logic       busy
);

    logic [21:0] table_product;
    logic [14:0] remainder_bits;
    logic [9:0]  divisor;
    logic [15:0] remainder;
    logic [14:0] quotient;
    logic [4:0]  step;
    logic [10:0] rounded;
    logic [16:0] trial;

    // Code at N = 20 for each band, from Kvco rising with the band's frequency
    function automatic logic [6:0] band_code(input logic [3:0] index);
        case (index)
            4'd0:  band_code = 7'd16;
            4'd1:  band_code = 7'd17;
            4'd2:  band_code = 7'd19;
            4'd3:  band_code = 7'd20;
            4'd4:  band_code = 7'd22;
            4'd5:  band_code = 7'd23;
            4'd6:  band_code = 7'd25;
            4'd7:  band_code = 7'd27;
            4'd8:  band_code = 7'd29;
            4'd9:  band_code = 7'd31;
            4'd10: band_code = 7'd33;
            4'd11: band_code = 7'd36;
            4'd12: band_code = 7'd39;
            4'd13: band_code = 7'd42;
            4'd14: band_code = 7'd45;
            default: band_code = 7'd49;
        endcase
    endfunction

    // Table code times N / 20, with 205 / 2^14 for 1/80 in quarter steps of N
    assign table_product = 22'(band_code(band)) * 22'(ratio_quarters) * 22'd205 + 22'd8192;

    assign trial   = {remainder, remainder_bits[14]} - {7'd0, divisor};
    assign rounded = 11'(quotient >> 4) + 11'(quotient[3]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code           <= '0;
            offset_scale   <= '0;
            busy           <= 1'b0;
            remainder_bits <= '0;
            divisor        <= '0;
            remainder      <= '0;
            quotient       <= '0;
            step           <= '0;
        end else begin
            offset_scale <= (integer_part <= 5'd17) ? 2'd1 : 2'd0;

            if (load_table) begin
                code <= (table_product[21:14] > 8'd127) ? 7'd127 : table_product[20:14];
            end else if (clear) begin
                code <= '0;
                busy <= 1'b0;
            end else if (trim_start) begin
                remainder_bits <= 15'(ratio_quarters) * 15'(GAIN_SCALE);
                divisor        <= (count_difference[9] || count_difference == '0) ? 10'd1 : count_difference;
                remainder      <= '0;
                quotient       <= '0;
                step           <= 5'd15;
                busy           <= 1'b1;
            end else if (busy) begin
                // Restoring division, one quotient bit a cycle
                if (step != 5'd0) begin
                    if (!trial[16]) begin
                        remainder <= trial[15:0];
                        quotient  <= {quotient[13:0], 1'b1};
                    end else begin
                        remainder <= {remainder[14:0], remainder_bits[14]};
                        quotient  <= {quotient[13:0], 1'b0};
                    end
                    remainder_bits <= {remainder_bits[13:0], 1'b0};
                    step           <= step - 5'd1;
                end else begin
                    if (rounded > 11'd127)
                        code <= 7'd127;
                    else if (rounded == 11'd0)
                        code <= 7'd1;
                    else
                        code <= rounded[6:0];
                    busy <= 1'b0;
                end
            end
        end
    end

endmodule
