`timescale 1ns/1ps

// DIV-domain side of the ratio: the modulator, its clear and the N = 8 hold of the gain
// count. The power-on reset clears the modulator at once, with DIV stopped. A clear that
// the sequencer asks for later is taken on a DIV edge and released eight DIV edges after
// the request drops. The N register takes the result on DIV's falling edge, so n only ever
// changes just after DIV falls, and the mmd retimes it on the next falling edge.
//
// Timing: the path from the DIV-rise registers to the N register has DIV's least high time,
// and n has a whole DIV period to reach the mmd, whatever DIV's tree in this block takes.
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
    logic [4:0] modulator_n, n_next;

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

    // N register, reset to the reset word's ratio that the modulator passes while cleared
    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n)
            n <= RESET_RATIO;
        else
            n <= n_next;
    end

endmodule
