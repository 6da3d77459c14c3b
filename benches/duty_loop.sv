`timescale 1ns / 1ps

// Trim counter for the duty bench, with a done flag two trim steps after settled so the run can stop.
module duty_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       duty_hi,
    output logic [6:0] trim,
    output logic       settled,
    output logic       done
);

    logic [1:0] steps_after;

    duty_trim_counter counter (.clk, .rst_n, .enable, .duty_hi, .trim, .settled);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            steps_after <= 2'd0;
        else if (settled && steps_after != 2'd2)
            steps_after <= steps_after + 2'd1;
    end

    assign done = steps_after == 2'd2;

endmodule
