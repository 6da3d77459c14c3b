import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

BENCH = """
`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, enable = 0, duty_hi;
    logic [6:0] trim;
    logic settled;
    integer threshold, k;

    duty_trim_counter dut (.clk, .rst_n, .enable, .duty_hi, .trim, .settled);

    // a clock whose duty passes 50% between codes threshold - 1 and threshold
    assign duty_hi = trim >= threshold;

    initial begin
        if (!$value$plusargs("threshold=%d", threshold)) $fatal(1, "no threshold");
        #1 rst_n = 0;
        #4 rst_n = 1;
        #5 enable = 1;
        for (k = 0; k < 14; k = k + 1) begin
            #20 clk = 1;
            #20 clk = 0;
            #1 $display("%0d %0d %0d", k + 1, trim, settled);
        end
        enable = 0;
        #20 clk = 1;
        #20 clk = 0;
        #1 $display("off %0d %0d", trim, settled);
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    (folder / "bench.sv").write_text(BENCH)
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "logic/duty_trim_counter.sv"),
                    str(folder / "bench.sv")], check=True)
    return binary


def run(binary, threshold):
    result = subprocess.run(["vvp", "-n", str(binary), f"+threshold={threshold}"], capture_output=True,
                            text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines()]
    lines = [line for line in lines if line and (line[0].isdigit() or line[0] == "off")]
    steps = [(int(trim), int(settled)) for _, trim, settled in (line for line in lines if line[0] != "off")]
    off = next(line for line in lines if line[0] == "off")
    return steps, (int(off[1]), int(off[2]))


def test_known_sequence(counter):
    steps, _ = run(counter, 91)
    codes = [trim for trim, _ in steps]
    # 32, 16, 8, 4 and 2 codes against the decision, then single codes
    assert codes[:7] == [96, 80, 88, 92, 90, 91, 90]
    assert [settled for _, settled in steps[:7]] == [0, 0, 0, 0, 0, 0, 1]
    assert set(codes[6:]) == {90, 91}


@pytest.mark.parametrize("threshold", [1, 2, 37, 64, 65, 100, 126, 127])
def test_ends_beside_threshold(counter, threshold):
    steps, _ = run(counter, threshold)
    final = {trim for trim, _ in steps[-4:]}
    assert final == {threshold - 1, threshold}
    assert steps[-1][1] == 1


def test_clamps_at_both_ends(counter):
    low, _ = run(counter, 0)
    assert min(trim for trim, _ in low) == 0
    assert low[-1] == (0, 0)
    high, _ = run(counter, 200)
    assert high[-1] == (127, 0)


def test_disable_returns_to_mid_scale(counter):
    _, off = run(counter, 91)
    assert off == (64, 0)
