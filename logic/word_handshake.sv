`timescale 1ns/1ps

// Carries the division word from REF to DIV with a toggle request and acknowledge, so the
// modulator only ever loads a whole word. A word written while one is in flight is sent
// once the acknowledge is back. While DIV is stopped the transfer waits, and delivered
// stays low.
module word_handshake #(
    parameter int WIDTH = 25,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             ref_clk,
    input  logic             div_clk,
    input  logic             ref_rst_n,
    input  logic             div_rst_n,
    input  logic [WIDTH-1:0] word_ref,
    input  logic             send,
    output logic [WIDTH-1:0] word_div,
    output logic             delivered
);

    logic [WIDTH-1:0] held;
    logic             pending, request, acknowledge_meta, acknowledge_ref;
    logic             request_meta, request_div, acknowledge;

    // REF side
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            held             <= RESET_WORD;
            pending          <= 1'b0;
            request          <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge_ref  <= 1'b0;
        end else begin
            acknowledge_meta <= acknowledge;
            acknowledge_ref  <= acknowledge_meta;
            if (send) begin
                pending <= 1'b1;
            end else if (pending && acknowledge_ref == request) begin
                held    <= word_ref;
                request <= !request;
                pending <= 1'b0;
            end
        end
    end

    assign delivered = !pending && !send && acknowledge_ref == request;

    // DIV side
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            request_meta <= 1'b0;
            request_div  <= 1'b0;
            acknowledge  <= 1'b0;
            word_div     <= RESET_WORD;
        end else begin
            request_meta <= request;
            request_div  <= request_meta;
            if (request_div != acknowledge) begin
                word_div    <= held;
                acknowledge <= request_div;
            end
        end
    end

endmodule
