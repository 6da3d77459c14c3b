`timescale 1ns/1ps

// Loop bench wrapper: the modulator at N = 20, switched to 20.05 by frac_select.
module loop_modulator (
    input  logic       div,
    input  logic       clear_n,
    input  logic       frac_select,
    output logic [4:0] n
);

    localparam logic [19:0] FRAC_005 = 20'd52429;

    modulator core (
        .clk(div),
        .clear_n(clear_n),
        .frac(frac_select ? FRAC_005 : 20'd0),
        .integer_part(5'd20),
        .n_out(n)
    );

endmodule
