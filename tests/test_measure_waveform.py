from pathlib import Path

import numpy as np
import pytest

from measure.waveform import WaveformError, check_trace, load_waveform

CASE = Path(__file__).parent / "cases" / "supply_pulse.txt"


def garbled(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_line(number, text):
    def edit(lines):
        lines[number] = text
        return lines
    return edit


# Reading the case file

def test_reads_named_columns():
    time, clock, supply = load_waveform(CASE, ["v(clk)", "i(vdd)"])
    assert time.size == clock.size == supply.size == 538
    assert time[0] == 0.0 and time[-1] == pytest.approx(25e-9)
    assert clock.min() == 0.0 and clock.max() == pytest.approx(1.8)
    np.testing.assert_allclose(supply, -1.8e-3, rtol=1e-9)


def test_columns_follow_requested_order():
    _, supply, clock = load_waveform(CASE, ["i(vdd)", "v(clk)"])
    assert supply.max() < 0 and clock.max() == pytest.approx(1.8)


def test_names_ignore_case_and_take_bare_nodes():
    _, upper = load_waveform(str(CASE), ["V(CLK)"])
    _, bare = load_waveform(CASE, "clk")
    np.testing.assert_array_equal(upper, bare)


def test_result_is_a_copy():
    time, clock = load_waveform(CASE, ["v(clk)"])
    clock[:] = 0
    assert load_waveform(CASE, ["v(clk)"])[1].max() == pytest.approx(1.8)


# Files that must fail

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        load_waveform(tmp_path / "absent.txt", ["v(clk)"])


@pytest.mark.parametrize("text", ["", "\n\n  \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match="empty"):
        load_waveform(path, ["v(clk)"])


def test_header_without_samples(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:1])
    with pytest.raises(WaveformError, match="no samples"):
        load_waveform(path, ["v(clk)"])


def test_single_sample(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:2])
    with pytest.raises(WaveformError, match="fewer than two"):
        load_waveform(path, ["v(clk)"])


def test_missing_column():
    with pytest.raises(WaveformError, match="no column named 'v\\(ckv\\)'"):
        load_waveform(CASE, ["v(clk)", "v(ckv)"])


def test_duplicate_column(tmp_path):
    path = garbled(tmp_path, replace_line(0, " time v(clk) v(clk)"))
    with pytest.raises(WaveformError, match="more than one column"):
        load_waveform(path, ["v(clk)"])


def test_missing_header(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[1:])
    with pytest.raises(WaveformError, match="wr_vecnames"):
        load_waveform(path, ["v(clk)"])


def test_paired_scale_columns(tmp_path):
    path = tmp_path / "paired.txt"
    path.write_text(" time v(a) time v(b)\n 0 0 0 1\n 1e-9 1 1e-9 0\n")
    with pytest.raises(WaveformError, match="wr_singlescale"):
        load_waveform(path, ["v(a)"])


@pytest.mark.parametrize("text, message", [
    (" 1.00000000e-09  0.0", "2 fields where the header has 3"),
    (" 1.00000000e-09  0.0 -1.8e-03 4.0", "4 fields where the header has 3"),
    (" 1.00000000e-09  0.0 -1.8e-0x", "'-1.8e-0x' is not a number"),
])
def test_garbled_row(tmp_path, text, message):
    path = garbled(tmp_path, replace_line(200, text))
    with pytest.raises(WaveformError, match=f":201: {message}"):
        load_waveform(path, ["v(clk)"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, value):
    def edit(lines):
        fields = lines[300].split()
        fields[1] = value
        lines[300] = " ".join(fields)
        return lines
    with pytest.raises(WaveformError, match=":301: value is not finite"):
        load_waveform(garbled(tmp_path, edit), ["i(vdd)"])


def test_truncated_last_row(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:-1] + [lines[-1][:12]])
    with pytest.raises(WaveformError, match=":539: 1 fields"):
        load_waveform(path, ["v(clk)"])


@pytest.mark.parametrize("swap", [False, True])
def test_time_must_increase(tmp_path, swap):
    def edit(lines):
        if swap:
            lines[100], lines[101] = lines[101], lines[100]
        else:
            lines[101] = lines[100]
        return lines
    with pytest.raises(WaveformError, match=":102: time does not increase"):
        load_waveform(garbled(tmp_path, edit), ["v(clk)"])


def test_binary_file(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Title: x\n\x00\xff\xfe\x81" * 8)
    with pytest.raises(WaveformError, match="not a text file"):
        load_waveform(path, ["v(clk)"])


def test_directory_is_not_a_file(tmp_path):
    with pytest.raises(WaveformError):
        load_waveform(tmp_path, ["v(clk)"])


def test_waveform_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


# Trace checks

@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, 1, 2], [0, np.nan, 2]),
])
def test_check_trace_rejects(t, v):
    with pytest.raises(WaveformError):
        check_trace(t, v)
