`timescale 1ns/1ps

// DIV-domain side of the ratio: the modulator, its clear and the N = 8 hold of the gain
// count. The power-on reset clears the modulator at once, with DIV stopped. A clear that
// the sequencer asks for later is taken on a DIV edge and released eight DIV edges after
// the request drops, so N only ever changes just after DIV rises.
//
// Timing: N is captured by the mmd on DIV's falling edge, so n comes straight from a register
// on DIV's rising edge and has only DIV's least high time, less the capture setup, to settle.
module ratio_control #(
    parameter logic [4:0] RESET_RATIO = 5'd20
) (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        clear_request,
    input  logic        hold_eight_request,
    input  logic [19:0] fraction,
    input  logic [4:0]  integer_part,
    output logic [4:0]  n
);

    localparam logic [4:0] GAIN_COUNT_RATIO = 5'd8;

    logic [1:0] clear_sync, hold_sync;
    logic [7:0] release_chain;
    logic [4:0] modulator_n, n_next, n_offset;

    // Request synchronisers
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            clear_sync <= 2'b11;
            hold_sync  <= 2'b00;
        end else begin
            clear_sync <= {clear_sync[0], clear_request};
            hold_sync  <= {hold_sync[0], hold_eight_request};
        end
    end

    // Clear released eight DIV edges after the request
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            release_chain <= '0;
        else if (clear_sync[1])
            release_chain <= '0;
        else
            release_chain <= {release_chain[6:0], 1'b1};
    end

    modulator core (
        .clk(div_clk),
        .clear_n(release_chain[7]),
        .frac(fraction),
        .integer_part(integer_part),
        .n_out(modulator_n)
    );

    assign n_next = hold_sync[1] ? GAIN_COUNT_RATIO : modulator_n;

    // N register, reset to the reset word's ratio that the modulator passes while cleared.
    // It holds N's difference from that ratio, so every bit is a flip-flop that resets to
    // zero: the kit's set flip-flop is about 0.4 ns slower from clock to Q at the slow corner.
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            n_offset <= '0;
        else
            n_offset <= n_next ^ RESET_RATIO;
    end

    assign n = n_offset ^ RESET_RATIO;

endmodule
