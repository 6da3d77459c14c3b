import random
import re
import subprocess
from pathlib import Path

import pytest

from measure.duty import trim_codes

ROOT = Path(__file__).resolve().parent.parent
COARSE_STEP = 12
REARM = int(re.search(r"REARM_DECISIONS = (\d+)", (ROOT / "logic/duty_trim_counter.sv").read_text()).group(1))

# The duty rises by COARSE_STEP fine steps a coarse code, so the 16 fine codes overlap the next
# coarse code as the corrector's do. The threshold can move, and the decision can be forced the
# other way for a few decisions, from plusargs.
BENCH = """
`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, enable = 0, duty_hi;
    logic [6:0] trim;
    logic settled, forced;
    integer threshold, shift = 0, shift_at = 1000, glitch = 0, glitch_at = 1000, decisions = 30, k;

    duty_trim_counter dut (.clk, .rst_n, .enable, .duty_hi, .trim, .settled);

    assign forced = k >= glitch_at && k < glitch_at + glitch;
    assign duty_hi = forced ^ ((COARSE_STEP * trim[6:4] + trim[3:0]) >= threshold + (k >= shift_at ? shift : 0));

    initial begin
        if (!$value$plusargs("threshold=%d", threshold)) $fatal(1, "no threshold");
        void'($value$plusargs("shift=%d", shift));
        void'($value$plusargs("shift_at=%d", shift_at));
        void'($value$plusargs("glitch=%d", glitch));
        void'($value$plusargs("glitch_at=%d", glitch_at));
        void'($value$plusargs("decisions=%d", decisions));
        k = 0;
        #1 rst_n = 0;
        #4 rst_n = 1;
        #5 enable = 1;
        for (k = 0; k < decisions; k = k + 1) begin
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
""".replace("COARSE_STEP", str(COARSE_STEP))


def build_bench(folder, text):
    """The counter with a testbench of its own, compiled in Icarus; returns the binary."""
    (folder / "bench.sv").write_text(text)
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "logic/duty_trim_counter.sv"),
                    str(folder / "bench.sv")], check=True)
    return binary


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    return build_bench(tmp_path_factory.mktemp("counter"), BENCH)


def run(binary, threshold, **options):
    arguments = [f"+{key}={value}" for key, value in options.items()]
    result = subprocess.run(["vvp", "-n", str(binary), f"+threshold={threshold}", *arguments],
                            capture_output=True, text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines()]
    lines = [line for line in lines if line and (line[0].isdigit() or line[0] == "off")]
    steps = [(int(trim), int(settled)) for _, trim, settled in (line for line in lines if line[0] != "off")]
    off = next(line for line in lines if line[0] == "off")
    return steps, (int(off[1]), int(off[2]))


def value(code):
    return COARSE_STEP * (code >> 4) + (code & 15)


def first_settled(steps):
    return next(k for k, (_, settled) in enumerate(steps) if settled)


def test_known_sequence(counter):
    steps, _ = run(counter, 70)
    codes = [trim for trim, _ in steps]
    # coarse bits by successive approximation at fine 0, then fine steps of 4, 2 and 1
    assert codes[:7] == [96, 80, 88, 92, 90, 89, 89]
    assert [settled for _, settled in steps[:7]] == [0, 0, 0, 0, 0, 0, 1]
    assert set(codes[6:]) == {89}


@pytest.mark.parametrize("threshold", [1, 2, 13, 37, 48, 49, 60, 61, 64, 83, 97, 99])
def test_settles_beside_threshold_and_freezes(counter, threshold):
    steps, _ = run(counter, threshold)
    first = first_settled(steps)
    assert first <= 8
    frozen = steps[first][0]
    assert value(frozen) in (threshold - 1, threshold)
    # frozen: the code and settled hold for every later decision
    assert steps[first:] == [(frozen, 1)] * (len(steps) - first)


def test_never_dithers_across_a_coarse_code(counter):
    for threshold in range(1, 100):
        steps, _ = run(counter, threshold, decisions=12)
        first = first_settled(steps)
        coarse = {trim >> 4 for trim, _ in steps[3:first + 1]}
        assert len(coarse) <= 2, threshold
        assert value(steps[-1][0]) in (threshold - 1, threshold), threshold


def test_rearms_on_lasting_error(counter):
    steps, _ = run(counter, 70, shift=-3, shift_at=10, decisions=30)
    frozen = steps[9][0]
    assert steps[9] == (89, 1)
    # the frozen code now reads high on every decision; the trim holds for REARM - 1 of them
    assert steps[10:10 + REARM - 1] == [(89, 1)] * (REARM - 1)
    assert steps[10 + REARM - 1] == (88, 0)
    first = 10 + REARM - 1 + first_settled(steps[10 + REARM - 1:])
    assert value(steps[first][0]) in (66, 67)
    assert all(trim == steps[first][0] and settled for trim, settled in steps[first:])
    assert frozen != steps[first][0]


def test_short_error_does_not_rearm(counter):
    steps, _ = run(counter, 70, glitch=REARM - 1, glitch_at=10, decisions=30)
    assert steps[9:] == [(89, 1)] * (len(steps) - 9)


def test_error_of_rearm_length_rearms(counter):
    steps, _ = run(counter, 70, glitch=REARM, glitch_at=10, decisions=30)
    assert steps[10 + REARM - 1][0] != 89
    assert value(steps[-1][0]) in (69, 70)
    assert steps[-1][1] == 1


def test_drift_past_the_fine_range_steps_the_coarse_code(counter):
    steps, _ = run(counter, 70, shift=-14, shift_at=10, decisions=40)
    assert steps[-1][0] >> 4 == 4
    assert value(steps[-1][0]) in (55, 56)
    assert steps[-1][1] == 1


def test_drift_toward_the_frozen_decision_holds_the_code(counter):
    # the frozen code read low, and a duty that falls further reads low too
    steps, _ = run(counter, 70, shift=5, shift_at=10, decisions=30)
    assert steps[9:] == [(89, 1)] * (len(steps) - 9)


def test_clamps_at_both_ends(counter):
    low, _ = run(counter, 0)
    assert low[-1] == (0, 0)
    high, _ = run(counter, 200)
    assert high[-1] == (127, 0)


def test_disable_returns_to_mid_scale(counter):
    _, off = run(counter, 70)
    assert off == (64, 0)


PATTERN_BENCH = """
`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, enable = 0, duty_hi = 0;
    logic [6:0] trim;
    logic settled;
    logic [63:0] pattern;
    integer k;

    duty_trim_counter dut (.clk, .rst_n, .enable, .duty_hi, .trim, .settled);

    initial begin
        if (!$value$plusargs("pattern=%b", pattern)) $fatal(1, "no pattern");
        #1 rst_n = 0;
        #4 rst_n = 1;
        #5 enable = 1;
        for (k = 0; k < 64; k = k + 1) begin
            duty_hi = pattern[k];
            #20 clk = 1;
            #20 clk = 0;
            #1 $display("%0d %0d %0d", k + 1, trim, settled);
        end
        $finish;
    end
endmodule
"""


def test_measurement_reference_follows_the_counter(tmp_path):
    binary = build_bench(tmp_path, PATTERN_BENCH)
    generator = random.Random(7)
    for trial in range(40):
        # runs of equal decisions, long enough to re-arm now and then
        decisions = []
        while len(decisions) < 64:
            decisions += [generator.random() < 0.5] * generator.choice([1, 1, 2, 3, 5, 6])
        decisions = decisions[:64]
        pattern = "".join("1" if high else "0" for high in reversed(decisions))
        result = subprocess.run(["vvp", "-n", str(binary), f"+pattern={pattern}"], capture_output=True, text=True,
                                check=True)
        rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
        codes = [int(row[1]) for row in rows]
        settled = [int(row[2]) for row in rows]
        expected, frozen_at = trim_codes(decisions, rearm=REARM)
        assert codes == expected, trial
        first = settled.index(1) if 1 in settled else None
        assert first == frozen_at, trial


# Every code is reached by the search at some threshold or by the runs of equal decisions that follow it,
# which a 16-bit LFSR draws so that the walk does not depend on the simulator's random numbers.
LEG_BENCH = """
`timescale 1ns / 1ps
module bench;
    logic clk = 0, rst_n = 1, enable = 0, duty_hi = 0;
    logic [6:0] trim;
    logic [7:1] therm_n, expected_n;
    logic settled;
    logic [127:0] visited = '0;
    logic [13:0] held;
    realtime last_fall = 0;
    logic [15:0] lfsr = 16'hace1;
    integer threshold, k, run, decode_errors = 0, changes_off_edge = 0, park_errors = 0, parked_from = 0;

    duty_trim_counter dut (.clk, .rst_n, .enable, .duty_hi, .trim, .therm_n, .settled);

    always @(negedge clk) last_fall = $realtime;
    always @(therm_n or trim)
        if (rst_n && $realtime != last_fall) changes_off_edge = changes_off_edge + 1;

    task automatic check_legs;
        for (int line = 1; line <= 7; line++)
            expected_n[line] = !(trim[6:4] >= line);
        if (therm_n !== expected_n) decode_errors = decode_errors + 1;
        visited[trim] = 1'b1;
    endtask

    task automatic decide(input logic high);
        duty_hi = high;
        #20 clk = 1;
        #20 clk = 0;
        #1 check_legs();
    endtask

    initial begin
        for (threshold = -1; threshold <= 101; threshold = threshold + 1) begin
            #1 rst_n = 0;
            #1 check_legs();
            #3 rst_n = 1;
            enable = 1;
            for (k = 0; k < 20; k = k + 1)
                decide(COARSE_STEP * trim[6:4] + trim[3:0] >= threshold);
            for (k = 0; k < 12; k = k + 1) begin
                lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
                for (run = 0; run <= lfsr[3:1] % 6; run = run + 1)
                    decide(lfsr[0]);
            end

            // enable low: the legs hold until the next step, then park at 64 and stay there
            if (trim != 7'd64) parked_from = parked_from + 1;
            held = {therm_n, trim};
            enable = 0;
            #20 clk = 1;
            #19 if ({therm_n, trim} !== held) park_errors = park_errors + 1;
            #1 clk = 0;
            #1 check_legs();
            if (trim != 7'd64 || settled) park_errors = park_errors + 1;
            for (k = 0; k < 3; k = k + 1) begin
                decide(k[0]);
                if (trim != 7'd64) park_errors = park_errors + 1;
            end
        end
        for (k = 0; k < 128; k = k + 1)
            if (!visited[k]) $display("missed %0d", k);
        $display("visited %0d", $countones(visited));
        $display("decode_errors %0d", decode_errors);
        $display("changes_off_edge %0d", changes_off_edge);
        $display("parked_from %0d", parked_from);
        $display("park_errors %0d", park_errors);
        $finish;
    end
endmodule
""".replace("COARSE_STEP", str(COARSE_STEP))


@pytest.fixture(scope="module")
def legs(tmp_path_factory):
    binary = build_bench(tmp_path_factory.mktemp("legs"), LEG_BENCH)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    return {key: int(value) for key, value in re.findall(r"(?m)^(\w+) (\d+)$", result.stdout)}


def test_legs_decode_every_code(legs):
    assert legs["visited"] == 128
    assert legs["decode_errors"] == 0


def test_legs_change_only_on_a_step(legs):
    assert legs["changes_off_edge"] == 0


def test_enable_low_parks_the_legs_at_mid_scale(legs):
    assert legs["parked_from"] > 50
    assert legs["park_errors"] == 0


# synth_control's trim port against its counter's code, with the sequencer's enable forced
TOP_BENCH = """
`timescale 1ns / 1ps
module bench;
    logic ref_clk = 0, div_clk = 0, rst_n = 1, cfg_we = 0, duty_hi = 0;
    logic [1:0] cfg_addr = '0;
    logic [19:0] cfg_data = '0;
    logic [4:0] n;
    logic [6:0] code;
    logic [10:0] trim, expected;
    logic offset_en, bias_en, cal_en, cmp_clk, dc_en, duty_settled, locked, cal_fail;
    logic [1:0] offset_scale, precharge;
    logic [2:0] cal_sel;
    logic [3:0] band;
    integer k, checks = 0, errors = 0, parked = 0;

    synth_control dut (.*);

    always #10 ref_clk = !ref_clk;

    task automatic check;
        expected[3:0] = dut.duty_trim.trim[3:0];
        for (int line = 1; line <= 7; line++)
            expected[3 + line] = !(dut.duty_trim.trim[6:4] >= line);
        checks = checks + 1;
        if (trim !== expected) errors = errors + 1;
    endtask

    initial begin
        #3 rst_n = 0;
        #50 rst_n = 1;
        force dut.dc_en = 1'b1;
        for (k = 0; k < 60; k = k + 1) begin
            @(posedge cmp_clk) duty_hi = (k * 7 + k / 5) % 3 == 0;
            @(negedge cmp_clk) #1 check();
        end
        force dut.dc_en = 1'b0;
        @(negedge cmp_clk) #1 check();
        if (trim === 11'b11100000000) parked = 1;
        $display("checks %0d", checks);
        $display("errors %0d", errors);
        $display("parked %0d", parked);
        $finish;
    end
endmodule
"""


def test_synth_control_drives_the_legs(tmp_path):
    (tmp_path / "bench.sv").write_text(TOP_BENCH)
    binary = tmp_path / "bench.vvp"
    sources = sorted(str(path) for path in (ROOT / "logic").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources, str(tmp_path / "bench.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    figures = {key: int(value) for key, value in re.findall(r"(?m)^(\w+) (\d+)$", result.stdout)}
    assert figures == {"checks": 61, "errors": 0, "parked": 1}
