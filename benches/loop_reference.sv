`timescale 1ns/1ps

// Reference for the whole-transistor runs: the modulator at 20.05 on DIV, and REF slaved
// to DIV until the loop closes. Each slaved REF edge is placed LEAD_NS ahead of the DIV
// edge that the mmd will give after counting the ratio it has retimed, so the detector
// sees the run's lag from its first cycle. The first DIV edge, which no REF edge can
// precede, gets a short REF pulse right after it, which leaves the detector idle.
module loop_reference #(
    parameter real LEAD_NS = 5.0,
    parameter real VCO_PERIOD_NS = 0.997506,
    parameter int  SLAVED_EDGES = 3
) (
    input  logic       div,
    input  logic       clear_n,
    output logic [4:0] n,
    output logic       ref_clock
);

    localparam real REF_PERIOD_NS = 20.0;
    localparam real FIRST_GAP_NS = 0.05;
    localparam real CLEAR_PULSE_NS = 0.5;

    logic [4:0] n_retimed;
    int         div_edges;
    logic       cleared;
    real        delay, release_time;
    event       loop_closed;

    loop_modulator modulator_wrapper (
        .div(div),
        .clear_n(clear_n),
        .frac_select(1'b1),
        .n(n)
    );

    initial begin
        ref_clock = 1'b0;
        n_retimed = 5'd20;
        div_edges = 0;
        cleared = 1'b0;
    end

    // The detector's operating point can hold DN set, which would sink pump current
    // until the first REF edge. A short pulse at once clears it.
    initial begin
        #(CLEAR_PULSE_NS) ref_clock = 1'b1;
        #(CLEAR_PULSE_NS) ref_clock = 1'b0;
    end

    // DIV edges count only after the clear pulse, so a DIV that starts high at
    // time zero is not taken for the first edge
    always @(negedge clear_n)
        cleared = 1'b1;

    // as the mmd retimes N
    always @(negedge div)
        n_retimed <= n;

    // slaved edges, counted from the first DIV edge after clear
    always @(posedge div) begin
        if (cleared && clear_n && div_edges < SLAVED_EDGES) begin
            if (div_edges == 0) begin
                ref_clock <= #(FIRST_GAP_NS) 1'b1;
                ref_clock <= #(FIRST_GAP_NS + 1.0) 1'b0;
            end
            delay = n_retimed * VCO_PERIOD_NS - LEAD_NS;
            ref_clock <= #(delay) 1'b1;
            ref_clock <= #(delay + REF_PERIOD_NS / 2) 1'b0;
            if (div_edges == SLAVED_EDGES - 1) begin
                release_time = $realtime + delay;
                -> loop_closed;
            end
            div_edges = div_edges + 1;
        end
    end

    // free-running from the last slaved edge
    always @(loop_closed) begin
        #(release_time - $realtime);
        forever begin
            #(REF_PERIOD_NS / 2) ref_clock = 1'b0;
            #(REF_PERIOD_NS / 2) ref_clock = 1'b1;
        end
    end

endmodule
