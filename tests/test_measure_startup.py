import numpy as np
import pytest

from measure.startup import start_up_file, start_up_speed, window_frequency
from measure.waveform import WaveformError

VDD = 1.8
WIDTH = 100e-9
CENTRES = WIDTH * np.arange(1, 10)


def clock(t, start, frequency):
    """Mid-supply until start, then a rail-to-rail sine at frequency."""
    return VDD / 2 + np.where(t < start, 0.0, VDD / 2 * np.sin(2 * np.pi * frequency * (t - start)))


@pytest.fixture
def trace():
    # Ring stopped to 0.35 us, then 1 GHz; VCTRL ramps from 0 to 1.2 V over the first 0.4 us
    t = np.arange(0, 1e-6 + 1e-12, 5e-12)
    ckv = clock(t, 0.35e-6, 1e9)
    vctrl = np.minimum(t / 0.4e-6, 1.0) * 1.2
    return t, ckv, vctrl


def settled_linear(vctrl):
    return 0.5e9 + 1.25e9 * np.asarray(vctrl)


def test_window_frequency_from_edges_inside():
    rises = np.array([1e-9, 2e-9, 3e-9, 5e-9])
    assert window_frequency(rises, 0.5e-9, 3.5e-9) == pytest.approx(1e9)
    assert window_frequency(rises, 2.5e-9, 4e-9) == 0.0
    assert window_frequency(np.array([]), 0.0, 1.0) == 0.0


def test_frequency_ratio_and_vctrl_by_window(trace):
    result = start_up_speed(*trace, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)
    stopped = result.times < 0.3e-6
    running = result.times > 0.45e-6
    assert np.all(result.frequency[stopped] == 0)
    assert np.all(result.ratio[stopped] == 0)
    np.testing.assert_allclose(result.frequency[running], 1e9, rtol=1e-6)
    np.testing.assert_allclose(result.vctrl[running], 1.2, rtol=1e-9)
    # 1 GHz against 0.5 + 1.25 x 1.2 = 2 GHz
    np.testing.assert_allclose(result.ratio[running], 0.5, rtol=1e-6)


def test_settled_figure_follows_the_window_mean_of_vctrl(trace):
    result = start_up_speed(*trace, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)
    # The window from 0.15 to 0.25 us sees VCTRL from 0.45 to 0.75 V, 0.6 V on average
    frequency, vctrl, settled, ratio = result.at(0.2e-6)
    assert vctrl == pytest.approx(0.6, rel=1e-6)
    assert settled == pytest.approx(1.25e9, rel=1e-6)
    assert (frequency, ratio) == (0.0, 0.0)


def test_window_with_the_start_reads_the_running_part(trace):
    # Rising edges from 0.351 us on (the start itself comes from mid-supply), 99 of them up to 0.45 us
    result = start_up_speed(*trace, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)
    frequency, _, _, ratio = result.at(0.4e-6)
    assert frequency == pytest.approx(1e9, rel=1e-6)
    assert ratio > 0


def test_wobble_inside_the_hysteresis_is_no_edge():
    t = np.arange(0, 0.5e-6, 5e-12)
    ckv = VDD / 2 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    vctrl = np.full_like(t, 1.3)
    result = start_up_speed(t, ckv, vctrl, settled_linear, [0.25e-6], WIDTH, VDD / 2, VDD / 2)
    assert result.frequency[0] == 0.0 and result.ratio[0] == 0.0


def test_window_outside_the_trace_fails(trace):
    with pytest.raises(WaveformError):
        start_up_speed(*trace, settled_linear, [0.02e-6], WIDTH, VDD / 2, VDD / 2)
    with pytest.raises(WaveformError):
        start_up_speed(*trace, settled_linear, [0.97e-6], WIDTH, VDD / 2, VDD / 2)


def test_settled_figure_must_be_positive(trace):
    with pytest.raises(WaveformError):
        start_up_speed(*trace, lambda v: np.zeros_like(v), CENTRES, WIDTH, VDD / 2, VDD / 2)


def test_no_window_at_the_time_asked(trace):
    result = start_up_speed(*trace, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)
    with pytest.raises(WaveformError):
        result.at(0.25e-6)


def write_wrdata(path, columns, names):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_file_gives_the_same_answer(tmp_path, trace):
    path = tmp_path / "supply_ramp.txt"
    write_wrdata(path, trace, ["time", "v(ckv)", "v(vctrl)"])
    result = start_up_file(path, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)
    direct = start_up_speed(*trace, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)
    np.testing.assert_allclose(result.ratio, direct.ratio, rtol=1e-6)


def test_missing_or_garbled_waveform_fails(tmp_path, trace):
    with pytest.raises(WaveformError):
        start_up_file(tmp_path / "none.txt", settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)

    path = tmp_path / "garbled.txt"
    write_wrdata(path, trace, ["time", "v(ckv)", "v(vctrl)"])
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        start_up_file(path, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)

    path = tmp_path / "no_vctrl.txt"
    write_wrdata(path, trace[:2], ["time", "v(ckv)"])
    with pytest.raises(WaveformError):
        start_up_file(path, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)

    path = tmp_path / "short.txt"
    write_wrdata(path, [column[:20000] for column in trace], ["time", "v(ckv)", "v(vctrl)"])
    with pytest.raises(WaveformError):
        start_up_file(path, settled_linear, CENTRES, WIDTH, VDD / 2, VDD / 2)
