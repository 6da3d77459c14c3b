`timescale 1ns/1ps

// Stimulus records: "0 fraction integer" clocks one DIV edge, "1 0 0" pulses the clear.
module modulator_tb;

    logic        clk = 1'b0;
    logic        clear_n = 1'b1;
    logic [19:0] frac = '0;
    logic [4:0]  integer_part = '0;
    logic [4:0]  n_out;

    modulator dut (.clk, .clear_n, .frac, .integer_part, .n_out);

    string  stimulus_path, results_path;
    integer stimulus, results, status, kind, fraction_value, integer_value;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("results=%s", results_path))
            $fatal(1, "usage: +stimulus=FILE +results=FILE");
        stimulus = $fopen(stimulus_path, "r");
        results = $fopen(results_path, "w");
        if (stimulus == 0 || results == 0)
            $fatal(1, "cannot open %s or %s", stimulus_path, results_path);

        // Power-up clear with the clock stopped
        #2 clear_n = 1'b0;
        #3 clear_n = 1'b1;

        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%d %d %d\n", kind, fraction_value, integer_value);
            if (status != 3)
                $fatal(1, "unreadable stimulus record");

            if (kind == 1) begin
                #2 clear_n = 1'b0;
                #2 clear_n = 1'b1;
                #6;
            end else begin
                frac = fraction_value[19:0];
                integer_part = integer_value[4:0];
                #10 clk = 1'b1;
                #5;
                if ($isunknown(n_out))
                    $fatal(1, "unknown n_out");
                $fwrite(results, "%0d\n", n_out);
                #5 clk = 1'b0;
            end
        end

        $fclose(results);
        $finish;
    end

endmodule
