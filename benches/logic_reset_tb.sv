`timescale 1ns/1ps

// Reset test: REF runs, DIV stays low. Every output is checked on each REF edge from the
// first edge in reset until 200 REF cycles after its release, and N must stay within the
// mmd's 8 to 31. Prints the number of outputs that were ever unknown and the N faults.
module logic_reset_tb;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cfg_we = 1'b0;
    logic [1:0]  cfg_addr = '0;
    logic [19:0] cfg_data = '0;
    logic        duty_hi = 1'b0;

    logic [4:0] n;
    logic [6:0] code;
    logic [10:0] trim;
    logic       offset_en, bias_en, cal_en, cmp_clk, dc_en, duty_settled, locked, cal_fail;
    logic [1:0] offset_scale, precharge;
    logic [2:0] cal_sel;
    logic [3:0] band;

    synth_control dut (.*);

    localparam int OUTPUTS = 16;
    logic [OUTPUTS-1:0] unknown_seen = '0;
    integer n_faults = 0;
    integer checks = 0;

    always #10 ref_clk = !ref_clk;

    task automatic check_outputs;
        logic [OUTPUTS-1:0] unknown;
        unknown = {$isunknown(n), $isunknown(code), $isunknown(offset_en), $isunknown(offset_scale),
                   $isunknown(precharge), $isunknown(bias_en), $isunknown(cal_en), $isunknown(cal_sel),
                   $isunknown(band), $isunknown(trim), $isunknown(cmp_clk), $isunknown(dc_en),
                   $isunknown(duty_settled), $isunknown(locked), $isunknown(cal_fail), 1'b0};
        unknown_seen = unknown_seen | unknown;
        if ($isunknown(n) || n < 5'd8)
            n_faults = n_faults + 1;
        checks = checks + 1;
    endtask

    initial begin
        // Power-up: reset asserted while REF runs and DIV never moves
        #3 rst_n = 1'b0;
        repeat (10) begin
            @(posedge ref_clk) #1 check_outputs();
            @(negedge ref_clk) #1 check_outputs();
        end
        rst_n = 1'b1;
        repeat (200) begin
            @(posedge ref_clk) #1 check_outputs();
            @(negedge ref_clk) #1 check_outputs();
        end

        $display("checks = %0d", checks);
        $display("unknown_ports = %b", unknown_seen);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("n_faults = %0d", n_faults);
        $finish;
    end

endmodule
