`timescale 1ns/1ps

// Counts DIV edges in a Gray-coded counter and reads it into the REF domain once a REF
// cycle. With the offset on, the count is read on REF's rising edge, which the locked DIV
// edge trails by at least 1 ns; with it off, DIV sits near REF's rising edge, so the count
// is read on the falling edge. Either reading passes a second flop before it is used.
module div_edge_counter (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       ref_rst_n,
    input  logic       div_rst_n,
    input  logic       read_on_fall,
    output logic [9:0] count
);

    logic [9:0] binary, binary_next, gray;
    logic [9:0] on_rise, on_fall, synchronised;

    // DIV side
    assign binary_next = binary + 10'd1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Readings on both REF edges
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            on_rise <= '0;
        else
            on_rise <= gray;
    end

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            on_fall <= '0;
        else
            on_fall <= gray;
    end

    // Second stage and Gray to binary
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            synchronised <= '0;
            count        <= '0;
        end else begin
            synchronised <= read_on_fall ? on_fall : on_rise;
            for (int i = 9; i >= 0; i--)
                count[i] <= ^(synchronised >> i);
        end
    end

endmodule
