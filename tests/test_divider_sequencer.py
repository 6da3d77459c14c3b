import shutil
import subprocess
from pathlib import Path

import pytest

SEQUENCER = Path(__file__).resolve().parent.parent / "benches" / "divider_sequencer.sv"

TESTBENCH = """\
`timescale 1ns/1ps
module sequencer_tb;
    logic div = 0;
    logic n4, n3, n2, n1, n0, done;
    divider_sequencer #(.DELAY_NS(1.5)) dut (.div(div), .n4(n4), .n3(n3), .n2(n2), .n1(n1), .n0(n0), .done(done));
    initial begin
        for (int k = 1; k <= {rises}; k++) begin
            #10 div = 1;
            #5 $display("rise %0d ratio %0d done %0d", k, {{n4, n3, n2, n1, n0}}, done);
            #5 div = 0;
        end
        $finish;
    end
endmodule
"""


def run_sequencer(folder, ratios, rises):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the path")
    (folder / "divider_sequence.hex").write_text("".join(f"{r:02x}\n" for r in ratios))
    (folder / "tb.sv").write_text(TESTBENCH.format(rises=rises))
    subprocess.run(["iverilog", "-g2012", "-o", "tb", str(SEQUENCER), "tb.sv"], cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "tb"], cwd=folder, check=True, capture_output=True, text=True).stdout
    lines = [line.split() for line in output.splitlines() if line.startswith("rise")]
    return [(int(line[3]), int(line[5])) for line in lines]


def test_done_after_the_rise_that_ends_the_last_entry(tmp_path):
    ratios = [16, 16, 15, 22]
    states = run_sequencer(tmp_path, ratios, 7)
    assert [ratio for ratio, _ in states[:3]] == [16, 15, 22]
    # rise k sets entry k (0-based) and the rise after the last entry, the fifth, raises done
    assert [done for _, done in states] == [0, 0, 0, 0, 1, 1, 1]


def test_done_waits_for_a_longer_list(tmp_path):
    states = run_sequencer(tmp_path, [16, 16, 15, 22, 14, 18], 7)
    assert [done for _, done in states] == [0, 0, 0, 0, 0, 0, 1]
    assert states[-1][0] == 18


def test_missing_list_stops_the_sequencer(tmp_path):
    (tmp_path / "tb.sv").write_text(TESTBENCH.format(rises=3))
    subprocess.run(["iverilog", "-g2012", "-o", "tb", str(SEQUENCER), "tb.sv"], cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "tb"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 or "missing or empty" in result.stdout + result.stderr


COUNTING_TESTBENCH = """\
`timescale 1ns/1ps
module counting_tb;
    logic div = 0, ckv = 0;
    logic n4, n3, n2, n1, n0, done;
    int counts [{rises}] = '{{{counts}}};
    divider_sequencer #(.DELAY_NS(1.5), .CHECK_FROM(3)) dut (.div(div), .ckv(ckv), .n4(n4), .n3(n3), .n2(n2),
                                                             .n1(n1), .n0(n0), .done(done));
    initial begin
        for (int k = 0; k < {rises}; k++) begin
            repeat (counts[k]) begin
                #1 ckv = 1;
                #1 ckv = 0;
            end
            #0.5 div = 1;
            #5 $display("rise %0d ratio %0d done %0d", k + 1, {{n4, n3, n2, n1, n0}}, done);
            #0.5 div = 0;
        end
        $finish;
    end
endmodule
"""


def run_counting(folder, ratios, counts):
    (folder / "divider_sequence.hex").write_text("".join(f"{r:02x}\n" for r in ratios))
    (folder / "tb.sv").write_text(COUNTING_TESTBENCH.format(rises=len(counts), counts=", ".join(map(str, counts))))
    subprocess.run(["iverilog", "-g2012", "-o", "tb", str(SEQUENCER), "tb.sv"], cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "tb"], cwd=folder, check=True, capture_output=True, text=True).stdout
    return [int(line.split()[5]) for line in output.splitlines() if line.startswith("rise")]


def test_counted_periods_of_the_commanded_length_run_to_the_end(tmp_path):
    # the first count is the start-up period, and rise k ends the period set at rise k - 1
    ratios = [16, 16, 15, 22, 14]
    assert run_counting(tmp_path, ratios, [5, 16, 16, 15, 22, 14, 14]) == [0, 0, 0, 0, 0, 1, 1]


def test_a_counted_period_of_the_wrong_length_ends_the_run(tmp_path):
    ratios = [16, 16, 15, 22, 14]
    assert run_counting(tmp_path, ratios, [5, 16, 16, 16, 22, 14, 14]) == [0, 0, 0, 1, 1, 1, 1]


def test_warm_up_periods_are_not_counted(tmp_path):
    ratios = [16, 16, 15, 22, 14]
    assert run_counting(tmp_path, ratios, [5, 9, 3, 15, 22, 14, 14]) == [0, 0, 0, 0, 0, 1, 1]
