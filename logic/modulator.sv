`timescale 1ns/1ps

// Fourth-order low-deviation modulator that sets the division ratio on every DIV edge.
// The word passes an input FIR equal to V(z), a register and four integrators, with a
// pipeline register between the second and third, and the floor of the last integrator
// is the offset. The delayed offset is fed back with K1 = 3/16 into the first
// integrator, K2 = 1/2 into the second and unit weight into the last two, which makes
// the noise transfer D^4/V and the signal transfer a pure delay. From a clear until the
// pipeline has filled, N is the integer word, so the mmd never sees a ratio outside 8 to 31.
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
    logic [4:0]        integer_word, integer_delayed;
    sample_t           compensated;
    sample_t           stage_1, stage_2, stage_3, stage_4;
    logic signed [2:0] offset;
    logic [1:0]        fill;
    logic [4:0]        n_register;

    sample_t compensated_next;
    sample_t feedback, feedback_k1, feedback_k2, feedback_unit;
    sample_t stage_1_next, stage_2_next, stage_3_next, stage_4_next;
    logic signed [2:0] offset_next;

    // Input FIR V(z) = 1 - 2z^-1 + 27/16 z^-2 - 1/2 z^-3
    assign compensated_next = (sample_t'(frac) <<< 4) - (sample_t'(word) <<< 5)
                            + sample_t'(27) * sample_t'(word_1) - (sample_t'(word_2) <<< 3);

    // Offset feedback
    assign feedback      = sample_t'(offset);
    assign feedback_k1   = sample_t'(3) * (feedback <<< (FRACTION_BITS - 4));
    assign feedback_k2   = feedback <<< (FRACTION_BITS - 1);
    assign feedback_unit = feedback <<< FRACTION_BITS;

    // Integrator chain
    assign stage_1_next = stage_1 + compensated - feedback_k1;
    assign stage_2_next = stage_2 + stage_1_next - feedback_k2;
    assign stage_3_next = stage_3 + stage_2 - feedback_unit;
    assign stage_4_next = stage_4 + stage_3_next - feedback_unit;
    assign offset_next  = stage_4_next[FRACTION_BITS+2:FRACTION_BITS];

    // Core registers
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            word        <= '0;
            word_1      <= '0;
            word_2      <= '0;
            compensated <= '0;
            stage_1     <= '0;
            stage_2     <= '0;
            stage_3     <= '0;
            stage_4     <= '0;
            offset      <= '0;
            fill        <= '0;
        end else begin
            word <= frac;
            if (fill != 2'd2)
                fill <= fill + 2'd1;

            // A zero fraction restarts the core, so integer mode carries no idle tone.
            if (frac == '0) begin
                word_1      <= '0;
                word_2      <= '0;
                compensated <= '0;
                stage_1     <= '0;
                stage_2     <= '0;
                stage_3     <= '0;
                stage_4     <= '0;
                offset      <= '0;
            end else begin
                word_1      <= word;
                word_2      <= word_1;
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
    // the pipeline has filled; a cleared N of 0 would be outside the mmd's range.
    always_ff @(posedge clk) begin
        integer_word    <= integer_part;
        integer_delayed <= integer_word;
        if (fill != 2'd2)
            n_register <= integer_part;
        else if (frac == '0)
            n_register <= integer_delayed;
        else
            n_register <= integer_delayed + 5'(offset_next);
    end

    assign n_out = (fill == 2'd0) ? integer_part : n_register;

endmodule
