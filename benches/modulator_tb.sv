`timescale 1ns/1ps

// Stimulus records: "0 fraction integer count" clocks count DIV edges, "1 0 0 1" pulses the clear
// with the clock stopped, "2 fraction integer count" clocks count edges with the clear held. N goes
// out as one character a sample ("@" + N). A clear pulse writes "+" when N equals the integer word
// during the pulse and after it, before any edge, and "!" otherwise.
module modulator_tb;

    logic        clk = 1'b0;
    logic        clear_n = 1'b1;
    logic [19:0] frac = '0;
    logic [4:0]  integer_part = '0;
    logic [4:0]  n_out;

    modulator dut (.clk, .clear_n, .frac, .integer_part, .n_out);

    string  stimulus_path, results_path;
    integer stimulus, results, status, kind, fraction_value, integer_value, count;
    logic   held_ok;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("results=%s", results_path))
            $fatal(1, "usage: +stimulus=FILE +results=FILE");
        stimulus = $fopen(stimulus_path, "r");
        results = $fopen(results_path, "wb");
        if (stimulus == 0 || results == 0)
            $fatal(1, "cannot open %s or %s", stimulus_path, results_path);

        // Power-up clear with the clock stopped
        #2 clear_n = 1'b0;
        #3 clear_n = 1'b1;

        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%d %d %d %d\n", kind, fraction_value, integer_value, count);
            if (status != 4 || count < 1)
                $fatal(1, "unreadable stimulus record");

            if (kind == 1) begin
                #2 clear_n = 1'b0;
                #1 held_ok = (n_out === integer_part);
                #1 clear_n = 1'b1;
                #1 held_ok = held_ok && (n_out === integer_part);
                $fwrite(results, "%s", held_ok ? "+" : "!");
                #5;
            end else begin
                repeat (count) begin
                    frac = fraction_value[19:0];
                    integer_part = integer_value[4:0];
                    clear_n = (kind != 2);
                    #10 clk = 1'b1;
                    #5;
                    if ($isunknown(n_out))
                        $fatal(1, "unknown n_out");
                    $fwrite(results, "%c", 8'd64 + 8'(n_out));
                    #5 clk = 1'b0;
                    clear_n = 1'b1;
                end
            end
        end

        $fclose(results);
        $finish;
    end

endmodule
