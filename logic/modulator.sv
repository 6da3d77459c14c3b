`timescale 1ns/1ps

// Fourth-order low-deviation modulator that sets the division ratio on every DIV edge.
// The word passes an input FIR equal to V(z), a register and four integrators, with a
// pipeline register between the second and third, and the floor of the last integrator
// is the offset. The delayed offset is fed back with K1 = 3/16 into the first
// integrator, K2 = 1/2 into the second and unit weight into the last two, which makes
// the noise transfer D^4/V and the signal transfer a pure delay. From a clear until the
// pipeline has filled, N is the integer word, so the mmd never sees a ratio outside 8 to 31.
// Each register's next value is one sum of registers, so no adder waits for another's carry
// within a DIV period, and N adds the registered offset to the integer word on the edge after.
module modulator (
    input  logic        clk,
    input  logic        clear_n,
    input  logic [19:0] frac,
    input  logic [4:0]  integer_part,
    output logic [4:0]  n_out
);

    // The core counts in 2^-24 so that 3/16 of an integer offset stays exact.
    localparam int FRACTION_BITS = 24;
    localparam int WIDTH = 28;

    typedef logic signed [WIDTH-1:0] sample_t;

    logic [19:0]       word, word_1, word_2;
    logic [4:0]        integer_word, integer_delayed, integer_aligned;
    sample_t           scaled;
    sample_t           compensated;
    sample_t           stage_1, stage_2, stage_3, stage_4;
    logic signed [2:0] offset;
    logic [1:0]        fill;
    logic [4:0]        n_register;

    sample_t compensated_next;
    sample_t feedback, feedback_k1, feedback_k1_k2, feedback_unit;
    sample_t stage_1_next, stage_2_next, stage_3_next, stage_4_sum, stage_4_next;
    logic signed [2:0] offset_next;

    // Carry-save sums: three or four terms fold into two, and one adder propagates the carry.
    // A subtracted term comes in inverted, and its +1 rides in a carry vector's empty LSB.
    function automatic sample_t sum3(sample_t a, sample_t b, sample_t c, logic carry_in);
        sample_t bits, carries;
        bits       = a ^ b ^ c;
        carries    = ((a & b) | (a & c) | (b & c)) << 1;
        carries[0] = carry_in;
        return bits + carries;
    endfunction

    function automatic sample_t sum4(sample_t a, sample_t b, sample_t c, sample_t d, logic [1:0] carry_in);
        sample_t bits, carries;
        bits       = a ^ b ^ c;
        carries    = ((a & b) | (a & c) | (b & c)) << 1;
        carries[0] = carry_in[0];
        return sum3(bits, carries, d, carry_in[1]);
    endfunction

    // Input FIR V(z) = 1 - 2z^-1 + 27/16 z^-2 - 1/2 z^-3. The register scaled holds 27 word_1,
    // summed in carry-save form from four shifts of word on the edge before.
    assign compensated_next = sum4(sample_t'(frac) <<< 4, ~(sample_t'(word) <<< 5), scaled,
                                   ~(sample_t'(word_2) <<< 3), 2'b11);

    // Offset feedback: K1 + K2 = 11/16 into the second integrator, 2 into the last
    assign feedback       = sample_t'(offset);
    assign feedback_k1    = sample_t'(3) * (feedback <<< (FRACTION_BITS - 4));
    assign feedback_k1_k2 = sample_t'(11) * (feedback <<< (FRACTION_BITS - 4));
    assign feedback_unit  = feedback <<< FRACTION_BITS;

    // Integrator chain, each stage from the registers of the stages before it
    assign stage_1_next = sum3(stage_1, compensated, ~feedback_k1, 1'b1);
    assign stage_2_next = sum4(stage_2, stage_1, compensated, ~feedback_k1_k2, 2'b01);
    assign stage_3_next = sum3(stage_3, stage_2, ~feedback_unit, 1'b1);
    // The last integrator's feedback of 2 touches only its top three bits, so it is taken
    // there after the sum, on the way to the offset.
    assign stage_4_sum  = sum3(stage_4, stage_3, stage_2, 1'b0);
    assign stage_4_next = {stage_4_sum[WIDTH-1:FRACTION_BITS+1] - 3'(offset), stage_4_sum[FRACTION_BITS:0]};
    assign offset_next  = stage_4_next[FRACTION_BITS+2:FRACTION_BITS];

    // Core registers
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            word        <= '0;
            word_1      <= '0;
            word_2      <= '0;
            scaled      <= '0;
            compensated <= '0;
            stage_1     <= '0;
            stage_2     <= '0;
            stage_3     <= '0;
            stage_4     <= '0;
            offset      <= '0;
            fill        <= '0;
        end else begin
            word        <= frac;
            if (fill != 2'd3)
                fill <= fill + 2'd1;

            // A zero fraction restarts the core, so integer mode carries no idle tone.
            if (frac == '0) begin
                word_1      <= '0;
                word_2      <= '0;
                scaled      <= '0;
                compensated <= '0;
                stage_1     <= '0;
                stage_2     <= '0;
                stage_3     <= '0;
                stage_4     <= '0;
                offset      <= '0;
            end else begin
                word_1      <= word;
                word_2      <= word_1;
                scaled      <= sum4(sample_t'(word) <<< 4, sample_t'(word) <<< 3, sample_t'(word) <<< 1,
                                    sample_t'(word), 2'b00);
                compensated <= compensated_next;
                stage_1     <= stage_1_next;
                stage_2     <= stage_2_next;
                stage_3     <= stage_3_next;
                stage_4     <= stage_4_next;
                offset      <= offset_next;
            end
        end
    end

    // Integer pipeline and N
    // These registers have no clear because they load on every edge and are not used until
    // the pipeline has filled; a cleared N of 0 would be outside the mmd's range. N takes the
    // offset one edge after its register, so the last integrator's sum only has to reach the
    // offset within a DIV period.
    always_ff @(posedge clk) begin
        integer_word    <= integer_part;
        integer_delayed <= integer_word;
        integer_aligned <= integer_delayed;
        if (fill != 2'd3)
            n_register <= integer_part;
        else
            n_register <= integer_aligned + 5'(offset);
    end

    assign n_out = (fill == 2'd0) ? integer_part : n_register;

endmodule
