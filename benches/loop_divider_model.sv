`timescale 1ns/1ps

// Behavioural loop wrapper: the modulator and the mmd's retiming of N.
module loop_divider_model (
    input  logic       div,
    input  logic       clear_n,
    input  logic       frac_select,
    output logic [4:0] n,
    output logic [4:0] n_applied
);

    logic [4:0] n_retimed;

    loop_modulator modulator_wrapper (
        .div(div),
        .clear_n(clear_n),
        .frac_select(frac_select),
        .n(n)
    );

    // Taken on DIV's falling edge, counted from the next rising edge
    initial begin
        n_retimed = 5'd20;
        n_applied = 5'd20;
    end

    always_ff @(negedge div)
        n_retimed <= n;

    always_ff @(posedge div)
        n_applied <= n_retimed;

endmodule
