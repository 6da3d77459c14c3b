"""Known answers of the block characterisation's measurements."""

from pathlib import Path

import numpy as np
import pytest

from benches import characterise as ch
from benches.characterise import CharacterisationError

R1, C1, C2, R3, C3, R4, C4 = 3.7e3, 250e-12, 7e-12, 7.4e3, 1.2e-12, 4.1e3, 1.6e-12


# Netlist helpers

def test_ports_across_continuation_lines():
    text = ".subckt charge_pump UP UPB CODE1\n+ CODE0 OUT VDD VSS\nX1 a b c\n.ends\n"
    assert ch.subckt_ports(text, "charge_pump") == ["UP", "UPB", "CODE1", "CODE0", "OUT", "VDD", "VSS"]
    assert ch.bus_width(ch.subckt_ports(text, "charge_pump"), "CODE") == 2
    with pytest.raises(CharacterisationError):
        ch.subckt_ports(text, "pfd")


def test_instance_needs_every_port():
    assert ch.instance("a", "div2", ["CKV", "CK2"], {"ckv": "n1", "CK2": "n2"}) == "Xa n1 n2 div2"
    with pytest.raises(CharacterisationError):
        ch.instance("a", "div2", ["CKV", "CK2"], {"CKV": "n1"})


def test_tagged_lines_and_garbled_ones():
    log = "noise\ntune 3 1.2 1e-9 7e-9\nother 1\n"
    assert ch.tagged(log, "tune", 4, "x") == [[3, 1.2, 1e-9, 7e-9]]
    with pytest.raises(CharacterisationError):
        ch.tagged("tune 3 1.2 1e-9\n", "tune", 4, "x")
    with pytest.raises(CharacterisationError):
        ch.tagged("tune 3 1.2 first 7e-9\n", "tune", 4, "x")


# Oscillator

def test_tuning_frequency_from_the_measured_edges():
    grid = [1.1, 1.2]
    log = "tune 0 1.1 1e-9 7e-9\ntune 0 1.2 1e-9 4e-9\ntune 1 1.1 2e-9 14e-9\ntune 1 1.2 2e-9 8e-9\n"
    curves = ch.tuning_figures({"t": log}, ["t"], [[0, 1]], grid)
    periods = ch.TUNING_PERIODS
    assert curves[0] == pytest.approx([periods / 6e-9, periods / 3e-9])
    assert curves[1] == pytest.approx([periods / 12e-9, periods / 6e-9])


def test_tuning_point_missing_fails():
    log = "tune 0 1.1 1e-9 7e-9\n"
    with pytest.raises(CharacterisationError):
        ch.tuning_figures({"t": log}, ["t"], [[0]], [1.1, 1.2])


def toy_tuning(tmp_path, frequency, bands=(0, 1), grid=(1.0, 1.1, 1.2)):
    """The tuning runs' control lines on a sine whose frequency follows VCTRL and BAND0."""
    lines = ["* toy ring", "Vctrl vctrl 0 1.0", *[f"Vb{k} b{k} 0 0" for k in range(4)],
             f"Bckv ckv 0 V = 0.9 + 0.9 * sin(6.283185307 * ({frequency}) * time)", "Rckv ckv 0 1k"]
    path = tmp_path / "toy.cir"
    path.write_text("\n".join(lines + ch.control(ch.tuning_control(bands, grid, 1.8))) + "\n")
    log, _ = ch.run_ngspice(path)
    return ch.tuning_figures({"toy": log}, ["toy"], [list(bands)], list(grid))


def test_tuning_runs_stop_early_and_still_measure(tmp_path):
    curves = toy_tuning(tmp_path, "1e9 * v(vctrl) / (1 + v(b0) / 1.8)")
    assert curves[0] == pytest.approx([1.0e9, 1.1e9, 1.2e9], rel=2e-3)
    assert curves[1] == pytest.approx([0.5e9, 0.55e9, 0.6e9], rel=2e-3)


def test_tuning_run_slower_than_the_one_before_fails(tmp_path):
    # A ring that slows fourfold between points breaks the shortened run's assumption.
    with pytest.raises(CharacterisationError):
        toy_tuning(tmp_path, "1e9 * (1.2 - 9 * (v(vctrl) - 1.0))", bands=(0,), grid=(1.0, 1.1))


# Pump

def write_sweep(path, volts, current, capacitive=0.5e-6):
    """A triangle over the grid with the pump's current, plus a capacitive current that flips sign."""
    rising = np.linspace(volts[0], volts[-1] + 0.02, 30)
    falling = rising[::-1]
    v = np.concatenate([rising, falling[1:]])
    t = np.arange(v.size) * 1e-7
    i = np.interp(v, volts, current) + np.concatenate([np.full(30, capacitive), np.full(29, -capacitive)])
    lines = ["time v(out) i(vout)"] + [f"{a:.8e} {b:.8e} {c:.8e}" for a, b, c in zip(t, v, i)]
    path.write_text("\n".join(lines) + "\n")


class FakeDecks:
    def __init__(self, workdir, corner="tt", vdd=1.8):
        self.workdir = workdir
        self.corner = corner
        self.vdd = vdd


def test_pump_currents_and_their_signs(tmp_path):
    grid = np.array([1.2, 1.3, 1.4])
    cases = [(26, "up", 0), (26, "down", 0), (26, "offset", 0), (26, "offset", 1)]
    write_sweep(tmp_path / "pump_up_26_0.txt", grid, [13e-6] * 3)
    write_sweep(tmp_path / "pump_down_26_0.txt", grid, [-13.5e-6] * 3)
    write_sweep(tmp_path / "pump_offset_26_0.txt", grid, [-3.25e-6] * 3)
    write_sweep(tmp_path / "pump_offset_26_1.txt", grid, [-3.656e-6] * 3)
    tables, ratios = ch.pump_figures(FakeDecks(tmp_path), "pump", cases, grid)
    assert tables["up"][26] == pytest.approx([13e-6] * 3)
    assert tables["down"][26] == pytest.approx([13.5e-6] * 3)
    assert tables["offset"][26] == pytest.approx([3.25e-6] * 3)
    assert ratios[1] == pytest.approx(1.125, rel=1e-3)


def test_pump_with_exchanged_up_and_down_fails(tmp_path):
    grid = np.array([1.2, 1.3])
    write_sweep(tmp_path / "pump_up_26_0.txt", grid, [-13e-6] * 2)
    with pytest.raises(CharacterisationError):
        ch.pump_figures(FakeDecks(tmp_path), "pump", [(26, "up", 0)], grid)


def test_missing_or_garbled_sweep_fails(tmp_path):
    grid = np.array([1.2, 1.3])
    with pytest.raises(CharacterisationError):
        ch.read_sweep(tmp_path / "none.txt", grid)
    (tmp_path / "bad.txt").write_text("time v(out) i(vout)\n0 1.2\n")
    with pytest.raises(CharacterisationError):
        ch.read_sweep(tmp_path / "bad.txt", grid)
    write_sweep(tmp_path / "short.txt", np.array([1.2, 1.25]), [1e-6, 1e-6])
    with pytest.raises(CharacterisationError):
        ch.read_sweep(tmp_path / "short.txt", grid)


# Filter

def node_voltages(f, extra_c4=0.0):
    """Node voltages of the ladder for 1 A into its input."""
    g1, g3, g4 = 1 / R1, 1 / R3, 1 / R4
    rows = []
    for frequency in f:
        s = 2j * np.pi * frequency
        y = np.array([[g1 + s * C1, -g1, 0, 0],
                      [-g1, g1 + g3 + s * C2, -g3, 0],
                      [0, -g3, g3 + g4 + s * C3, -g4],
                      [0, 0, -g4, g4 + s * (C4 + extra_c4)]])
        c1, vin, mid, out = np.linalg.solve(y, np.array([0, 1, 0, 0]))
        rows.append([frequency, vin.real, vin.imag, c1.real, c1.imag, mid.real, mid.imag,
                     out.real, out.imag])
    return np.array(rows)


def write_ac(path, rows):
    header = "frequency vin_r vin_i c1_r c1_i mid_r mid_i out_r out_i"
    np.savetxt(path, rows, header=header, comments="")


def test_filter_values_from_node_voltages(tmp_path):
    path = tmp_path / "filter.txt"
    write_ac(path, node_voltages(np.logspace(6, 7.7, 8)))
    fit = ch.fit_filter(path)
    for name, value in (("r1", R1), ("c1", C1), ("c2", C2), ("r3", R3), ("c3", C3), ("r4", R4), ("c4", C4)):
        assert fit[name] == pytest.approx(value, rel=1e-3), name


def test_follower_gate_from_the_extra_current(tmp_path):
    bare, loaded = tmp_path / "bare.txt", tmp_path / "loaded.txt"
    f = np.logspace(6, 7.7, 8)
    write_ac(bare, node_voltages(f))
    write_ac(loaded, node_voltages(f, extra_c4=1.3e-12))
    assert ch.follower_gate(loaded, ch.fit_filter(bare)) == pytest.approx(1.3e-12, rel=1e-3)


def test_garbled_ac_data_fails(tmp_path):
    path = tmp_path / "filter.txt"
    path.write_text("frequency a b\n1e6 1 2\n")
    with pytest.raises(CharacterisationError):
        ch.fit_filter(path)
    with pytest.raises(CharacterisationError):
        ch.fit_filter(tmp_path / "none.txt")


# Detector and divider

def test_reset_width_from_the_detector_edges():
    # REF leads in case 1, DIV leads in case 2; both reset 0.45 ns after the later edge.
    log = ("edges1 5e-9 8e-9 8.44e-9 8.46e-9\n"
           "edges2 28e-9 25e-9 28.46e-9 28.44e-9\n")
    assert ch.reset_width(log, "pfd") == pytest.approx(0.45e-9, abs=1e-13)


def test_reset_width_with_swapped_edges_fails():
    log = ("edges1 8e-9 5e-9 8.44e-9 8.46e-9\n"
           "edges2 28e-9 25e-9 28.46e-9 28.44e-9\n")
    with pytest.raises(CharacterisationError):
        ch.reset_width(log, "pfd")


def square(t, period, delay, high):
    phase = ((t - delay) % period) / period
    return np.where((phase < high) & (t >= delay), 1.8, 0.0)


def test_divider_delay_from_the_edges(tmp_path):
    decks = FakeDecks(tmp_path)
    t = np.arange(0, 85e-9, 5e-12)
    period, ratio, delay = 1.6e-9, 8, 0.87e-9
    ckv = square(t, period, 1e-9, 0.5)
    div = square(t, period * ratio, 1e-9 + 3 * period + delay, 0.3)
    np.savetxt(tmp_path / "divider.txt", np.column_stack([t, ckv, div]), header="time v(ckv) v(div)",
               comments="")
    assert ch.div_delay(decks, "divider", period, ratio) == pytest.approx(delay, abs=10e-12)


def test_divider_presets_its_ratio_flops_for_the_ratio(tmp_path):
    decks = FakeDecks(tmp_path)
    decks.levels = {"mmd": Path(ch.ROOT) / "circuits/mmd.spice"}
    states = dict(ch.ratio_presets(decks, "xmmd", 8))
    # N3 alone is set, so the bit-3 flip-flop's master follows Q high and the others low
    assert states["xmmd.xretime3.a_891_413#"] == 1 and states["xmmd.xretime3.a_1059_315#"] == 0
    assert all(states[f"xmmd.xretime{k}.a_891_413#"] == 0 for k in (0, 1, 2, 4))
    assert states["xmmd.xp3_reg.a_891_413#"] == 1 and states["xmmd.xhold_reg.a_891_413#"] == 0


def test_divider_with_the_wrong_ratio_fails(tmp_path):
    decks = FakeDecks(tmp_path)
    t = np.arange(0, 85e-9, 5e-12)
    ckv = square(t, 1.6e-9, 1e-9, 0.5)
    div = square(t, 1.6e-9 * 9, 1.5e-9, 0.3)
    np.savetxt(tmp_path / "divider.txt", np.column_stack([t, ckv, div]), header="time v(ckv) v(div)",
               comments="")
    with pytest.raises(CharacterisationError):
        ch.div_delay(decks, "divider", 1.6e-9, 8)


# Calibration taps

def star_two_port(source, switch_out, switch_c1):
    gs, ga, gb = 1 / source, 1 / switch_out, 1 / switch_c1
    total = gs + ga + gb
    return ga * (gs + gb) / total, -ga * gb / total, gb * (gs + ga) / total


def test_star_resistances_in_both_orders():
    y11, y12, y22 = star_two_port(500.0, 400.0, 150.0)
    assert ch.star_resistances(y11, y12, y22) == pytest.approx([500.0, 400.0, 150.0])
    assert ch.star_resistances(y22, y12, y11) == pytest.approx([500.0, 150.0, 400.0])
    with pytest.raises(CharacterisationError):
        ch.star_resistances(y11, -y12, y22)


def test_vcal_figures_from_operating_points():
    y11, y12, y22 = star_two_port(500.0, 400.0, 150.0)
    step = ch.PROBE_STEP
    # Currents out of the circuit into each source: a raised source draws less.
    base_out, base_c1 = 1e-9, -1e-9
    line = (f"tap 0 1.25 {base_out} {base_c1} {base_out - y11 * step} {base_c1 - y12 * step} "
            f"{base_out - y12 * step} {base_c1 - y22 * step}")
    taps, resistances = ch.vcal_figures(line + "\n", "vcal", 0)
    assert taps == {"tap0": 1.25}
    assert resistances["tap0"] == pytest.approx([500.0, 400.0, 150.0], rel=1e-6)


def test_vcal_tap_missing_fails():
    with pytest.raises(CharacterisationError):
        ch.vcal_figures("", "vcal", 3)


@pytest.mark.parametrize("bands", [[], [16], [-1, 3]])
def test_characterise_refuses_bands_that_do_not_exist(tmp_path, bands):
    with pytest.raises(CharacterisationError):
        ch.characterise(tmp_path, "tt", 1.8, "missing_header.spice", "missing_netlist.spice", bands=bands)


# Runs that a caller leaves out

@pytest.mark.parametrize("code, around", [(24, [16, 26]), (26, [26]), (5, [8]), (127, [127]), (200, [127])])
def test_pump_codes_either_side(code, around):
    assert ch.codes_around(code) == around


def test_model_pump_current_from_the_codes_either_side_alone():
    from pathlib import Path

    from model.blocks import Blocks
    from model.loop import Pump

    path = Path(__file__).parent / "cases" / "blocks_tt.json"
    full = Pump(Blocks.load(path))
    for code in (5, 20, 24, 26, 50):
        blocks = Blocks.load(path)
        kept = ch.codes_around(code, blocks.codes)
        for name in ("pump_up", "pump_down", "pump_offset"):
            setattr(blocks, name, {c: row for c, row in getattr(blocks, name).items() if c in kept})
        trimmed = Pump(blocks)
        for state in ("up", "down", "offset"):
            for v in (1.1, 1.3, 1.5):
                assert trimmed.current(state, code, v) == full.current(state, code, v)


def test_pump_figures_without_offset_scales(tmp_path):
    grid = np.array([1.2, 1.3, 1.4])
    cases = [(16, "up", 0), (16, "down", 0), (16, "offset", 0)]
    write_sweep(tmp_path / "pump_up_16_0.txt", grid, [8e-6] * 3)
    write_sweep(tmp_path / "pump_down_16_0.txt", grid, [-8.3e-6] * 3)
    write_sweep(tmp_path / "pump_offset_16_0.txt", grid, [-2e-6] * 3)
    tables, ratios = ch.pump_figures(FakeDecks(tmp_path), "pump", cases, grid)
    assert sorted(tables["offset"]) == [16]
    assert ratios == {0: 1.0}


def test_characterise_refuses_pump_codes_that_do_not_exist(tmp_path, monkeypatch):
    class Ports:
        def __init__(self, *args):
            self.code_bits = 7

    monkeypatch.setattr(ch, "Decks", Ports)
    monkeypatch.setattr(ch, "tuning_deck", lambda *args: tmp_path / "tuning.cir")
    with pytest.raises(CharacterisationError):
        ch.characterise(tmp_path, "tt", 1.8, "header.spice", "netlist.spice", bands=[3], pump_codes=[0])
    with pytest.raises(CharacterisationError):
        ch.characterise(tmp_path, "tt", 1.8, "header.spice", "netlist.spice", bands=[3], pump_codes=[128])
