`timescale 1ns/1ps

// Reference for the whole-transistor runs: the modulator at 20.05 on DIV, and REF slaved
// to DIV until the loop closes. Each slaved REF edge is placed LEAD_NS ahead of the DIV
// edge that the mmd will give after counting the ratio it has retimed, so the detector
// sees the settled lag, and the last one, where the loop closes, CLOSING_SHIFT_NS more.
// A lag held 1 ns off while slaved would move the ring by Icp R1 Kvco / 20 (about 0.6%)
// before the loop closes. The mmd's first periods depend on the state
// it powers up in, so until one DIV period matches its ratio every DIV edge gets a short
// REF pulse right after it, which leaves the detector idle. The offset sink runs all that
// time with no UP pulse to answer it, so the slaved edges come early by the UP time it
// missed (OFFSET_NS for every 20 ns), as far as each edge allows, which puts the charge
// back before the loop closes. done rises TAIL_NS after the REF edge that ends CYCLES
// reference periods from the loop's closing, and the deck stops there.
module loop_reference #(
    parameter real LEAD_NS = 5.0,
    parameter real CLOSING_SHIFT_NS = 1.0,
    parameter real VCO_PERIOD_NS = 0.997506,
    parameter real OFFSET_NS = 5.0,
    parameter int  SLAVED_EDGES = 2,
    parameter int  CYCLES = 10,
    parameter real TAIL_NS = 10.0
) (
    input  logic       div,
    input  logic       clear_n,
    output logic [4:0] n,
    output logic       ref_clock,
    output logic       done
);

    localparam real REF_PERIOD_NS = 20.0;
    localparam real GAP_NS = 0.05;
    localparam real CLEAR_PULSE_NS = 0.5;
    localparam real EARLIEST_NS = GAP_NS + 1.5;

    logic [4:0] n_retimed;
    int         div_edges, slaved;
    logic       slaving;
    real        delay, closing_time, last_edge, last_ratio, error, missed, early;
    event       loop_closed;

    loop_modulator modulator_wrapper (
        .div(div),
        .clear_n(clear_n),
        .frac_select(1'b1),
        .n(n)
    );

    initial begin
        ref_clock = 1'b0;
        done = 1'b0;
        n_retimed = 5'd20;
        div_edges = 0;
        slaved = 0;
        slaving = 1'b0;
        missed = 0.0;
    end

    // The detector's operating point can hold DN set, which would sink pump current
    // until the first REF edge. A short pulse at once clears it.
    initial begin
        #(CLEAR_PULSE_NS) ref_clock = 1'b1;
        #(CLEAR_PULSE_NS) ref_clock = 1'b0;
    end

    // as the mmd retimes N
    always @(negedge div)
        n_retimed <= n;

    // priming pulses until a period matches its ratio, then slaved edges
    always @(posedge div) begin
        if ($realtime > 0.0 && slaved < SLAVED_EDGES) begin
            if (!slaving) begin
                ref_clock <= #(GAP_NS) 1'b1;
                ref_clock <= #(GAP_NS + 1.0) 1'b0;
            end
            error = $realtime - last_edge - last_ratio * VCO_PERIOD_NS;
            if (slaving || (div_edges > 0 && error < VCO_PERIOD_NS / 2 && error > -VCO_PERIOD_NS / 2)) begin
                delay = n_retimed * VCO_PERIOD_NS - LEAD_NS;
                // offset charge since time zero, less what one slaved UP pulse answers
                if (!slaving)
                    missed = OFFSET_NS * ($realtime + n_retimed * VCO_PERIOD_NS) / REF_PERIOD_NS
                             - OFFSET_NS;
                early = (delay - missed > EARLIEST_NS) ? missed : delay - EARLIEST_NS;
                if (early < 0.0)
                    early = 0.0;
                delay = delay - early;
                missed = missed - early;
                slaving = 1'b1;
                slaved = slaved + 1;
                if (slaved == SLAVED_EDGES) begin
                    delay = delay - CLOSING_SHIFT_NS;
                    closing_time = $realtime + delay;
                    -> loop_closed;
                end
                ref_clock <= #(delay) 1'b1;
                ref_clock <= #(delay + REF_PERIOD_NS / 2) 1'b0;
            end
            last_edge = $realtime;
            last_ratio = n_retimed;
            div_edges = div_edges + 1;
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
