// Division-ratio source for the divider bench, stepping on each rising edge of DIV
`timescale 1ns/1ps

module divider_sequencer #(
    parameter real DELAY_NS = 1.5,
    parameter int LENGTH = 256,
    // first rise whose period is counted in CKV rises against the ratio on the pins, 0 for none
    parameter int CHECK_FROM = 0
) (
    input  logic div,
    input  logic ckv,
    output logic n4,
    output logic n3,
    output logic n2,
    output logic n1,
    output logic n0,
    output logic done
);

    logic [4:0] ratios [LENGTH];
    logic [4:0] ratio;
    logic [4:0] applied;
    int index;
    int entries;
    int rises;
    int cycles;

    // The list ends at the first zero entry, after which the last ratio is held.
    initial begin
        for (int i = 0; i < LENGTH; i++) ratios[i] = 5'd0;
        $readmemh("divider_sequence.hex", ratios);
        if (ratios[0] == 5'd0) $fatal(1, "divider_sequence.hex is missing or empty");
        entries = 0;
        while (entries < LENGTH && ratios[entries] != 5'd0) entries = entries + 1;
        index = 0;
        rises = 0;
        cycles = 0;
        ratio = ratios[0];
        {n4, n3, n2, n1, n0} = ratio;
        done = 1'b0;
    end

    always @(posedge ckv) cycles = cycles + 1;

    // The rise after the last entry ends that entry's period, and the run can stop there. A
    // counted period of the wrong length ends it at once, because the row fails whatever follows.
    always @(posedge div) begin
        if (CHECK_FROM > 0 && rises >= CHECK_FROM && cycles != applied) done = 1'b1;
        applied = {n4, n3, n2, n1, n0};
        cycles = 0;
        rises = rises + 1;
        if (index + 1 < LENGTH && ratios[index + 1] != 5'd0) index = index + 1;
        ratio = ratios[index];
        #(DELAY_NS) begin
            {n4, n3, n2, n1, n0} = ratio;
            if (rises > entries) done = 1'b1;
        end
    end

endmodule
