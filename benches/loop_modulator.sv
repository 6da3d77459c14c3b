`timescale 1ns/1ps

// Loop bench wrapper: the modulator at N = 20, switched to 20.05 by frac_select.
module loop_modulator (
    input  logic       div,
    input  logic       clear_n,
    input  logic       frac_select,
    output logic [4:0] n
);

    localparam logic [19:0] FRAC_005 = 20'd52429;
    localparam logic [4:0]  INTEGER_WORD = 5'd20;

    logic [4:0] core_n;
    logic [1:0] filled;

    modulator core (
        .clk(div),
        .clear_n(clear_n),
        .frac(frac_select ? FRAC_005 : 20'd0),
        .integer_part(INTEGER_WORD),
        .n_out(core_n)
    );

    // The core gives 0 until its pipeline fills, three DIV edges after clear, which
    // the mmd would take as a ratio below 8. N holds the integer word until then.
    initial filled = '0;

    always_ff @(posedge div or negedge clear_n)
        if (!clear_n)            filled <= '0;
        else if (filled != 2'd3) filled <= filled + 2'd1;

    assign n = (filled == 2'd3) ? core_n : INTEGER_WORD;

endmodule
