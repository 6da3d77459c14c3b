`timescale 1ns/1ps

// Declares lock after four consecutive 32-cycle REF windows in which DIV gave exactly 32
// edges. Once locked, any inexact window drops lock, and two inexact windows in a row ask
// for a new band search and gain count.
module lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [9:0] div_edges,
    output logic       locked,
    output logic       lost
);

    localparam logic [9:0] WINDOW = 10'd32;
    localparam logic [2:0] WINDOWS_TO_LOCK = 3'd4;

    logic [4:0] timer;
    logic [9:0] start_edges, difference;
    logic [2:0] exact_windows;
    logic       had_lock, missed_once, running;

    assign difference = div_edges - start_edges;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer         <= '0;
            start_edges   <= '0;
            exact_windows <= '0;
            had_lock      <= 1'b0;
            missed_once   <= 1'b0;
            running       <= 1'b0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else if (!enable) begin
            timer         <= '0;
            exact_windows <= '0;
            had_lock      <= 1'b0;
            missed_once   <= 1'b0;
            running       <= 1'b0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else begin
            lost  <= 1'b0;
            timer <= timer + 5'd1;

            if (timer == 5'd0) begin
                start_edges <= div_edges;
                running     <= 1'b1;

                // Window verdict
                if (running) begin
                    if (difference == WINDOW) begin
                        missed_once <= 1'b0;
                        if (exact_windows == WINDOWS_TO_LOCK - 3'd1) begin
                            locked   <= 1'b1;
                            had_lock <= 1'b1;
                        end else begin
                            exact_windows <= exact_windows + 3'd1;
                        end
                    end else begin
                        exact_windows <= '0;
                        locked        <= 1'b0;
                        missed_once   <= had_lock;
                        lost          <= had_lock && missed_once;
                    end
                end
            end
        end
    end

endmodule
