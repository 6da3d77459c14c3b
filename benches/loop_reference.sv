`timescale 1ns/1ps

// Reference for the whole-transistor runs: the modulator at 20.05 on DIV, and REF slaved
// to DIV until the loop closes. From DIV edge FIRST_SLAVED on, each REF edge is placed
// LEAD_NS ahead of the DIV edge that the mmd will give after counting the ratio it has
// retimed, so the detector sees the settled lag. The last one, where the loop closes,
// moves CLOSING_SHIFT_NS further. The filter starts in the state that it has START_NS after
// a DIV edge in lock. done rises TAIL_NS after the REF edge that ends CYCLES reference
// periods from the closing, and the deck stops there.
module loop_reference #(
    parameter real LEAD_NS = 5.0,
    parameter real CLOSING_SHIFT_NS = 1.0,
    parameter real VCO_PERIOD_NS = 0.997506,
    parameter real OFFSET_NS = 5.0,
    parameter real START_NS = 1.0,
    parameter int  FIRST_SLAVED = 2,
    parameter int  SLAVED_EDGES = 3,
    parameter int  CYCLES = 10,
    parameter real TAIL_NS = 10.0,
    parameter logic [4:0] OPERATING_RATIO = 5'd0
) (
    input  logic       div,
    input  logic       clear_n,
    output logic [4:0] n,
    output logic       ref_clock,
    output logic       done
);

    localparam real REF_PERIOD_NS = 20.0;
    localparam real GAP_NS = 0.05;
    localparam real EARLIEST_NS = GAP_NS + 1.5;

    logic [4:0] ratio, n_retimed;
    int         div_edges, slaved;
    real        delay, closing_time, missed, early;
    event       loop_closed;

    loop_modulator modulator_wrapper (
        .div(div),
        .clear_n(clear_n),
        .frac_select(1'b1),
        .n(ratio)
    );

    // The deck inverts the bits set in OPERATING_RATIO on their way to the mmd, so the
    // ratio inputs hold that word at the operating point, where the bridges give 0.
    assign n = ratio ^ OPERATING_RATIO;

    initial begin
        ref_clock = 1'b0;
        done = 1'b0;
        n_retimed = 5'd20;
        div_edges = 0;
        slaved = 0;
    end

    // as the mmd retimes N
    always @(negedge div)
        n_retimed <= ratio;

    // Every DIV edge up to the first slaved one gets a short REF pulse right after it,
    // which leaves the detector idle, so the offset sink runs alone until then. The first
    // slaved edge comes early by the UP time that the offset has gained on a locked loop
    // (OFFSET_NS for every 20 ns), as far as the edge allows.
    always @(posedge div) begin
        if ($realtime > 0.0 && slaved < SLAVED_EDGES) begin
            div_edges = div_edges + 1;
            if (slaved == 0) begin
                ref_clock <= #(GAP_NS) 1'b1;
                ref_clock <= #(GAP_NS + 1.0) 1'b0;
            end
            if (div_edges >= FIRST_SLAVED) begin
                delay = n_retimed * VCO_PERIOD_NS - LEAD_NS;
                if (slaved == 0)
                    missed = OFFSET_NS * ($realtime + START_NS + n_retimed * VCO_PERIOD_NS
                                          - REF_PERIOD_NS) / REF_PERIOD_NS;
                early = (delay - missed > EARLIEST_NS) ? missed : delay - EARLIEST_NS;
                if (early < 0.0)
                    early = 0.0;
                delay = delay - early;
                missed = missed - early;
                slaved = slaved + 1;
                if (slaved == SLAVED_EDGES) begin
                    delay = delay - CLOSING_SHIFT_NS;
                    closing_time = $realtime + delay;
                    -> loop_closed;
                end
                ref_clock <= #(delay) 1'b1;
                ref_clock <= #(delay + REF_PERIOD_NS / 2) 1'b0;
            end
        end
    end

    // free-running from the last slaved edge
    always @(loop_closed) begin
        #(closing_time - $realtime);
        fork
            forever begin
                #(REF_PERIOD_NS / 2) ref_clock = 1'b0;
                #(REF_PERIOD_NS / 2) ref_clock = 1'b1;
            end
            #(CYCLES * REF_PERIOD_NS + TAIL_NS) done = 1'b1;
        join
    end

endmodule
