import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from benches import noise as bench
from benches.kit import subcircuits
from model import noise

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
BANK_CELL = """\
.subckt band_bank P1 P2 P3 BAND3 BAND2 BAND1 BAND0 VSS
X0 a_10_10# BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends band_bank
"""
KT = 4 * noise.BOLTZMANN * (27 + noise.KELVIN)


# Integrals

def test_white_phase_noise_integral():
    f = noise.frequency_grid()
    level = 1e-12
    expected = np.sqrt(level * (noise.F_HIGH - noise.F_LOW)) / (2 * np.pi * noise.F_CARRIER)
    assert noise.jitter_seconds(f, np.full_like(f, level)) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter_seconds(f, np.full_like(f, 2 * level)) == pytest.approx(np.sqrt(2) * expected,
                                                                               rel=1e-9)


def test_power_law_integral():
    f = noise.frequency_grid(points_per_decade=7)
    psd = 1e-2 / f ** 2
    expected = 1e-2 * (1 / noise.F_LOW - 1 / noise.F_HIGH)
    assert noise.integrate_psd(f, psd) == pytest.approx(expected, rel=1e-9)


def test_integral_rejects_bad_input():
    f = noise.frequency_grid()
    with pytest.raises(noise.NoiseError):
        noise.integrate_psd(f[::-1], np.ones_like(f))
    with pytest.raises(noise.NoiseError):
        noise.integrate_psd(f, -np.ones_like(f))
    with pytest.raises(noise.NoiseError):
        noise.integrate_psd(f[f > 1e5], np.ones(np.count_nonzero(f > 1e5)))
    with pytest.raises(noise.NoiseError):
        noise.integrate_psd(f, np.full_like(f, np.nan))


def test_dbc_round_trip():
    assert noise.dbc_per_hz(noise.phase_psd_from_dbc(-150.0)) == pytest.approx(-150.0)
    assert noise.phase_psd_from_dbc(-150.0) == pytest.approx(2e-15)


# Resistors

def test_thermal_density_of_one_kilohm():
    assert noise.thermal_density(1e3) == pytest.approx(1.6576e-17, rel=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.thermal_density(-1e3)


def open_filter(**values):
    """A filter where C1 is a short and the other capacitors are open at 1 kHz."""
    base = dict(icp=10e-6, kvco=2e9, n=20, r1=3e3, c1=1.0, c2=1e-21, r3=5e3, c3=1e-21, r4=7e3,
                c4=1e-21)
    base.update(values)
    return noise.LoopValues(**base)


def test_each_resistor_shows_its_own_4ktr_at_vctrl():
    loop = open_filter()
    densities = noise.resistor_vctrl_density(loop, np.array([1e3]))
    for name, resistance in (("R1", 3e3), ("R3", 5e3), ("R4", 7e3)):
        assert densities[name][0] == pytest.approx(KT * resistance, rel=1e-4), name


def test_doubled_resistor_doubles_its_density():
    single = noise.resistor_vctrl_density(open_filter(), np.array([1e3]))["R4"][0]
    double = noise.resistor_vctrl_density(open_filter(r4=14e3), np.array([1e3]))["R4"][0]
    assert double == pytest.approx(2 * single, rel=1e-4)


RESISTOR_DECK = """* single resistor known answer
{header}
Itest 0 top dc 1u ac 1
Xr top 0 0 {model} {params}
.control
set num_threads=1
op
print v(top)
noise v(top) itest dec 1 1e3 1e4
setplot noise1
print onoise_spectrum
.endc
.end
"""


def kit_header():
    root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    parts = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    params = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1", ".temp 27"]
    return "\n".join(params + [f".include {root / part}" for part in parts])


@pytest.mark.parametrize("model, params, silent", [
    ("sky130_fd_pr__res_high_po", "W=1.41 L=6.8", False),
    ("sky130_fd_pr__res_xhigh_po", "W=0.35 L=20", True),
])
def test_single_kit_resistor_against_4ktr(tmp_path, model, params, silent):
    header = tmp_path / "header.spice"
    header.write_text(kit_header() + "\n")
    kit = bench.Kit(str(header), "", "tt", 1.8, 27.0)
    netlist = f".subckt filter a b vss\nXR1 a b vss {model} {params}\n.ends filter\n"
    result = bench.resistor_check(kit, tmp_path, netlist, ["filter"])[model]
    assert result["expected"] == pytest.approx(KT * result["resistance"], rel=1e-9)
    assert result["silent"] is silent
    if not silent:
        assert result["simulated"] == pytest.approx(result["expected"], rel=0.05)


# Loop transfers

def plan_loop(**values):
    base = dict(icp=13e-6, kvco=2.5e9, n=20, r1=3.7e3, c1=250e-12, c2=7e-12, r3=7.4e3, c3=1.2e-12,
                r4=7.4e3, c4=1.2e-12)
    base.update(values)
    return noise.LoopValues(**base)


def test_transfers_at_their_limits():
    loop = plan_loop()
    transfer = noise.transfers(loop, np.array([1e3, 40e6]))
    assert transfer["vco"][0] < 1e-4 and transfer["vco"][1] == pytest.approx(1, rel=0.02)
    assert transfer["reference"][0] == pytest.approx(20 ** 2, rel=1e-3)
    assert transfer["reference"][1] < 1e-2
    # Pump current noise referred to REF is 2 pi / Icp inside the loop
    assert transfer["pump"][0] == pytest.approx((2 * np.pi * 20 / 13e-6) ** 2, rel=1e-3)


def test_crossover_moves_with_gain():
    ugf, margin = noise.crossover(plan_loop())
    assert 0.7e6 < ugf < 1.2e6 and 45 < margin < 70
    faster, _ = noise.crossover(plan_loop(icp=26e-6))
    assert faster > 1.5 * ugf


# Sensitivity from kicks

def synthetic_oscillator(period, kick_times, charge, isf, settle=0.3):
    """Edges of a noiseless oscillator whose phase steps by isf(phase) * charge at each kick.

    After a kick the next edges carry a decaying amplitude error as a ring's do.
    """
    edges, shift, t = [], 0.0, 0.0
    pending = list(kick_times)
    transient = 0.0
    for n in range(400):
        t = n * period + shift
        while pending and pending[0] < t:
            kick = pending.pop(0)
            previous = edges[-1]
            phase = (kick - previous) / period
            step = isf(phase) * charge
            shift += step
            transient = 0.5 * period * charge * 1e12
            t = n * period + shift
        edges.append(t + transient)
        transient *= settle
    return np.array(edges)


def test_kick_shifts_recover_a_known_sensitivity():
    period = 1e-9
    charge = 1e-15
    kick_times = np.array([(10 + 7 * k + (k * bench.GOLDEN) % 1.0) * period for k in range(40)])
    isf = lambda x: 3e3 * np.cos(2 * np.pi * x) - 1e3  # s/C
    kicked = synthetic_oscillator(period, kick_times, charge, isf)
    plain = np.arange(400) * period
    delays, measured, phases = noise.kick_shifts(kicked, plain, kick_times)
    assert measured == pytest.approx(period)
    np.testing.assert_allclose(delays / charge, isf(phases), rtol=0, atol=5)
    coefficients = noise.fourier_fit(phases, delays / charge, harmonics=3)
    assert coefficients[0] == pytest.approx(-1e3, abs=5)
    assert coefficients[1] == pytest.approx(3e3, abs=5)


def test_kick_shifts_see_a_flipped_sign():
    period = 1e-9
    kick_times = np.array([(10 + 7 * k + 0.25) * period for k in range(20)])
    kicked = synthetic_oscillator(period, kick_times, 1e-15, lambda x: 2e3)
    plain = np.arange(400) * period
    delays, _, _ = noise.kick_shifts(kicked, plain, kick_times)
    assert np.all(delays > 0)
    delays_swapped, _, _ = noise.kick_shifts(plain, kicked, kick_times)
    assert np.all(delays_swapped < 0)


def test_kick_shifts_reject_runs_that_differ_before_the_kicks():
    period = 1e-9
    kick_times = np.array([(10 + 7 * k) * period for k in range(5)])
    plain = np.arange(100) * period
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(plain * 1.01, plain, kick_times)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(plain, plain, np.array([98.5e-9]))


# Cyclostationary sum

def test_constant_weight_gives_the_stationary_answer():
    uniform = np.full(16, 1 / 16)
    white, flicker = noise.cyclostationary(uniform, np.full(16, 2e3), np.full(16, 1e-23),
                                           np.full(16, 1e-17))
    assert white == pytest.approx(4e6 * 1e-23)
    assert flicker == pytest.approx(4e6 * 1e-17)
    f = np.array([1e5, 1e6])
    expected = (2 * np.pi * 1e9) ** 2 * (white + flicker / f) / (2 * np.pi * f) ** 2
    np.testing.assert_allclose(noise.timing_to_phase(f, 1e9, white, flicker), expected, rtol=1e-12)


def test_flicker_cancels_with_a_weight_of_zero_mean():
    uniform = np.full(16, 1 / 16)
    weights = 2e3 * np.cos(2 * np.pi * np.arange(16) / 16)
    white, flicker = noise.cyclostationary(uniform, weights, np.full(16, 1e-23), np.full(16, 1e-17))
    assert flicker == pytest.approx(0, abs=1e-30)
    assert white == pytest.approx(0.5 * 4e6 * 1e-23)


def test_switched_source_by_its_duty():
    white, flicker = noise.cyclostationary([0.25, 0.75], [1.0, 1.0], [4e-24, 0.0], [1e-18, 0.0])
    assert white == pytest.approx(1e-24)
    assert flicker == pytest.approx(0.0625e-18)
    with pytest.raises(noise.NoiseError):
        noise.cyclostationary([0.5, 0.75], [1.0, 1.0], [0.0, 0.0], [0.0, 0.0])


def test_white_and_flicker_split():
    f = np.logspace(3, 8, 26)
    white, flicker = noise.split_white_flicker(f, 3e-23 + 4e-17 / f)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(4e-17, rel=1e-6)


# Modulator

def test_sequence_psd_of_white_samples():
    rng = np.random.default_rng(1)
    samples = rng.normal(0, 0.5, 1 << 18)
    f, psd = noise.sequence_psd(samples, 50e6)
    inside = (f > 1e6) & (f < 20e6)
    assert np.mean(psd[inside]) == pytest.approx(2 * 0.25 / 50e6, rel=0.02)


def test_quantisation_sequence_matches_the_formula():
    sequence, exact = noise.modulator_sequence(20.05, 1 << 17)
    assert float(exact) == pytest.approx(20.05, abs=1e-6)
    assert sequence.min() >= 18 and sequence.max() <= 23
    f, psd = noise.sequence_psd(noise.divider_phase(sequence, exact), 50e6)
    inside = (f > 1e6) & (f < 10e6)
    ratio = np.mean(psd[inside]) / np.mean(noise.quantisation_psd_formula(f[inside], 50e6))
    assert 0.8 < ratio < 1.25


def test_largest_line_of_a_known_tone():
    rate = 50e6
    count = 1 << 16
    k = np.arange(count)
    for amplitude in (1e-2, 2e-2):
        tone = amplitude * np.cos(2 * np.pi * 1000 * k / count)
        f, level, excess = noise.largest_line(tone, rate, 10e3, 25e6)
        assert f == pytest.approx(1000 * rate / count)
        assert level == pytest.approx(20 * np.log10(amplitude / 2), abs=0.05)
        assert excess > 100


def test_largest_line_of_noise_is_not_a_line():
    rng = np.random.default_rng(2)
    _, _, excess = noise.largest_line(rng.normal(0, 1e-3, 1 << 16), 50e6, 10e3, 25e6)
    assert 8 < excess < 16


# ngspice raw files

def test_raw_file_and_device_sum():
    plot = bench.noise_plot(CASES / "noise_two_devices_raw.txt")
    assert set(plot["devices"]) == {"xa.m1", "xb.r1.rbody"}
    np.testing.assert_allclose(plot["output"], [5e-18, 2e-18])


def test_raw_file_whose_devices_do_not_add_up(tmp_path):
    text = (CASES / "noise_two_devices_raw.txt").read_text().replace("1.414213562e-09", "2.0e-09", 1)
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.noise_plot(path)


def test_missing_and_garbled_raw_files(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "none.raw")
    path = tmp_path / "cut.raw"
    path.write_text("\n".join((CASES / "noise_two_devices_raw.txt").read_text().splitlines()[:-2]))
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


# Lock point from measured blocks

def test_lock_from_blocks_picks_the_band_and_code():
    from tests.model_blocks import ideal_blocks

    blocks = ideal_blocks(kvco=2.5e9, icp=13e-6)
    blocks.vcal_taps = {f"tap{k}": 1.2 + 0.0525 * k for k in range(8)}
    blocks.vcal_resistance = {name: [600.0, 200.0, 100.0] for name in blocks.vcal_taps}
    band, vctrl, code, loop = bench.lock_from_blocks(blocks)
    assert band == 0
    assert vctrl == pytest.approx(1.35, abs=1e-3)
    assert loop.kvco == pytest.approx(2.5e9, rel=1e-3)
    # Taps 1.305 and 1.41 V count 42 apart, so pump_gain sets code 26 (13 uA)
    assert code == 26 and loop.icp == pytest.approx(13e-6)
    assert (loop.r1, loop.c4) == (3.7e3, 1.6e-12)

    # Band 1 runs 4% slow, so its 1.0 GHz point lies higher in the window
    band, vctrl, _, _ = bench.lock_from_blocks(blocks, band=1)
    assert band == 1 and vctrl == pytest.approx(1.35 + 0.04e9 / 0.96 / 2.5e9, abs=2e-3)


# Plot

def test_plot_from_a_budget(tmp_path):
    from scripts import plot_phase_noise

    f = noise.frequency_grid()
    budget = {"run": "made-up budget", "f": list(f),
              "spectra": {"20": {"ring": list(1e-8 / f ** 2)},
                          "20.05": {"ring": list(1e-8 / f ** 2), "quantisation": list(1e-20 * f)}},
              "jitter_int_ps": 1.0, "jitter_frac_ps": 2.0}
    path = tmp_path / "budget.json"
    path.write_text(json.dumps(budget))
    data, grid, spectra = plot_phase_noise.load(path)
    plot_phase_noise.plot(data, grid, spectra, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000


def test_plot_refuses_missing_and_garbled_budgets(tmp_path):
    from scripts import plot_phase_noise

    with pytest.raises(SystemExit):
        plot_phase_noise.load(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text('{"f": [1, 2]}')
    with pytest.raises(SystemExit):
        plot_phase_noise.load(path)


def test_bench_refuses_ring_nets_that_the_vco_lacks(monkeypatch):
    bench.check_vco_nets()
    monkeypatch.setattr(bench, "RING_SUPPLY", "no_such_net")
    with pytest.raises(bench.BenchError):
        bench.check_vco_nets()


# Silent resistors and device groups

def test_resistor_instances_follow_ports_through_the_hierarchy():
    library = {
        "top": (["A", "B", "VSS"], [["XMID", "A", "INNER", "VSS", "mid"],
                                    ["XR0", "INNER", "B", "VSS", "sky130_fd_pr__res_xhigh_po", "W=0.35", "L=20"]]),
        "mid": (["P", "Q", "VSS"], [["XR1", "P", "LOCAL", "VSS", "sky130_fd_pr__res_xhigh_po", "W=0.35", "L=5"],
                                    ["XR2", "LOCAL", "Q", "VSS", "sky130_fd_pr__res_high_po", "W=1", "L=2"]]),
    }
    found = bench.resistor_instances([("Xdut", ["n1", "n2", "0"], "top")],
                                     {"sky130_fd_pr__res_xhigh_po"}, library)
    assert found == [
        ("xdut.xmid.xr1", "n1", "xdut.xmid.local", "sky130_fd_pr__res_xhigh_po", "W=0.35 L=5"),
        ("xdut.xr0", "xdut.inner", "n2", "sky130_fd_pr__res_xhigh_po", "W=0.35 L=20"),
    ]


def test_silent_density_is_4ktr_through_the_transfer(tmp_path):
    f = np.array([1e3, 1e6])
    (tmp_path / "case_0.txt").write_text("".join(f"{x} 3000.0 4000.0\n" for x in f))
    out = bench.silent_densities(tmp_path, [("xa.xr", "a", "b", "m", "")], [1e6], "case", 27.0)
    np.testing.assert_allclose(out["xa.xr"], KT / 1e6 * 5000.0 ** 2, rtol=1e-12)


def test_device_groups_in_the_schematic():
    # By nets, the groups must be the ones that the schematic's names tell
    text = (ROOT / "circuits/ring_core.spice").read_text()
    parts = bench.ring_parts(text)
    names = {tokens[0].lower() for tokens in subcircuits(text)["ring_core"][1]}
    assert {name for name, part in parts.items() if part == "pedestal"} == {
        name for name in names if re.fullmatch(r"x(pref|rfilt\d*|bypass|ped|pcas)", name)}
    assert {name for name, part in parts.items() if part == "stage"} == {"xn1", "xn2", "xn3", "xp1", "xp2", "xp3"}
    assert bench.supply_group("xvco.xring.xfollow.msky130_fd_pr__nfet_01v8_lvt", parts) == "follower"
    assert bench.supply_group("xvco.xring.xlimit.msky130_fd_pr__pfet_01v8", parts) == "follower"
    assert bench.supply_group("xvco.xring.xped.msky130_fd_pr__pfet_01v8", parts) == "pedestal"
    assert bench.supply_group("xvco.xring.xrfilt", parts) == "pedestal"
    assert bench.supply_group("xbias.xncore.msky130_fd_pr__nfet_01v8_lvt", parts) == "pedestal_bias"
    assert bench.pump_group("xbias.xrbias0.rbody") == "pump_bias"
    assert bench.pump_group("xpump.xnofs0.msky130_fd_pr__nfet_01v8") == "pump"
    assert bench.ring_stage("xvco.xring.xn2.msky130_fd_pr__nfet_01v8_lvt", parts)
    assert not bench.ring_stage("xvco.xring.xnb.msky130_fd_pr__nfet_01v8", parts)
    # a ring_core name at another level is not the ring's
    assert bench.supply_group("xbias.xped.msky130_fd_pr__pfet_01v8", parts) == "pedestal_bias"
    assert not bench.ring_stage("xvco.xbank.xn1.msky130_fd_pr__nfet_01v8", parts)


def test_device_groups_in_an_extraction():
    # Numbered devices and an unlabelled pedestal source (a_40_310#), found by their nets
    parts = bench.ring_parts((CASES / "extracted_ring.spice").read_text())
    # X10 and X13 are the bias filter in two segments; X7, the drain limit, shares only PBIAS
    assert parts == {"x4": "pedestal", "x5": "pedestal", "x6": "pedestal", "x8": "stage", "x9": "stage",
                     "x10": "pedestal", "x13": "pedestal", "cw3": "pedestal", "cw4": "pedestal"}
    assert bench.supply_group("xvco.xring.x6.msky130_fd_pr__pfet_01v8", parts) == "pedestal"
    assert bench.supply_group("xvco.xring.x10", parts) == "pedestal"
    assert bench.supply_group("xvco.xring.x0.msky130_fd_pr__nfet_01v8_lvt", parts) == "follower"
    assert bench.supply_group("xvco.xring.x7.msky130_fd_pr__pfet_01v8", parts) == "follower"
    assert bench.ring_stage("xvco.xring.x8.msky130_fd_pr__nfet_01v8_lvt", parts)
    assert not bench.ring_stage("xvco.xring.x0.msky130_fd_pr__nfet_01v8_lvt", parts)


def test_device_groups_need_the_pedestal_cascode():
    text = (CASES / "extracted_ring.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("X4 ", "X5 ")))
    with pytest.raises(bench.BenchError, match="sky130_fd_pr__pfet_01v8"):
        bench.ring_parts(text)
    with pytest.raises(bench.BenchError, match="ring_core"):
        bench.ring_parts(".subckt other a b\n.ends\n")


def test_silent_resistors_found_in_the_extraction_that_is_simulated(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "extracted_ring.spice").read_text() + BANK_CELL)
    library = bench.subckt_library(netlist)
    top = bench.top_instances(["Xvco vctrl b3 b2 b1 b0 iped ckv vdd 0 vco"], library)
    found = bench.resistor_instances(top, {"sky130_fd_pr__res_xhigh_po_0p35"}, library)
    assert [(path, a, b) for path, a, b, *_ in found] == [
        ("xvco.xring.x10", "iped", "xvco.xring.a_60_12#"), ("xvco.xring.x13", "xvco.xring.a_60_12#",
                                                             "xvco.xring.pbias"),
        ("xvco.xring.x11", "vdd", "xvco.xring.vcasg"), ("xvco.xring.x12", "xvco.xring.bias", "xvco.xring.mid")]
    assert found[0][4] == "l=87.5"
    kinds = bench.resistor_kinds(netlist.read_text(), ["ring_core", "band_bank"])
    assert kinds == {"sky130_fd_pr__res_xhigh_po_0p35": ("ring_core", "X10", "l=87.5")}


def test_silent_resistor_walk_needs_a_readable_netlist(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.subckt_library(tmp_path / "absent.spice")
    with pytest.raises(bench.BenchError, match="charge_pump"):
        bench.resistor_kinds((CASES / "extracted_ring.spice").read_text(), ["ring_core", "charge_pump"])


def test_edge_model_quantisation_agrees_with_the_linear_loop():
    from tests.model_blocks import ideal_blocks

    blocks = ideal_blocks()
    f, psd, divider = noise.edge_model_quantisation(blocks, 0, 26, 20.05, 1 << 13, segment=1 << 12)
    loop = noise.LoopValues(icp=13e-6, kvco=2.5e9, n=20.05, r1=blocks.r1, c1=blocks.c1, c2=blocks.c2,
                            r3=blocks.r3, c3=blocks.c3, r4=blocks.r4, c4=blocks.c4)
    _, linear = noise.sequence_psd(divider, 50e6, 1 << 12)
    inside = (f > 2e6) & (f < 12e6)
    ratio = psd[inside] / (linear[inside] * noise.transfers(loop, f[inside])["reference"] / 20.05 ** 2)
    assert np.median(ratio) == pytest.approx(1.0, abs=0.1)


def test_each_kick_carries_its_charge():
    line, times = bench.kick_source(30e-9, 1e-9)
    values = np.array(line.split("PWL(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    t, current = values[:, 0], values[:, 1]
    assert line.startswith(f"Ikick 0 xvco.{bench.RING_NODES[0]} ")
    assert times.size == bench.KICKS and np.all(np.diff(times) > (bench.KICK_CYCLES - 1) * 1e-9)
    total = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t))
    assert total == pytest.approx(bench.KICKS * bench.KICK_CHARGE, rel=1e-9)
    assert np.all(current >= 0)


@pytest.mark.parametrize("slope", [None, 2.5e9, 1.5e9])
def test_lock_point_search_on_a_known_curve(monkeypatch, slope):
    runs = []

    def frequency(kit, workdir, band, vctrl, index):
        runs.append(vctrl)
        return 1.0e9 + 2.0e9 * (vctrl - 1.40) + 0.5e9 * (vctrl - 1.40) ** 2

    monkeypatch.setattr(bench, "oscillator_frequency", frequency)
    vctrl, hz, kvco = bench.lock_point(None, None, 4, 1.30, slope)
    assert abs(hz - 1e9) < bench.SEARCH_TOLERANCE * 1e9
    assert vctrl == pytest.approx(1.40, abs=2e-3)
    assert kvco == pytest.approx(2.0e9, rel=0.05)
    assert len(runs) <= 4


def test_lock_point_search_gives_up_on_a_flat_curve(monkeypatch):
    monkeypatch.setattr(bench, "oscillator_frequency", lambda *args: 0.7e9)
    with pytest.raises(bench.BenchError):
        bench.lock_point(None, None, 4, 1.30)


def test_loop_agrees_with_the_model_margins():
    from model.linear import margins
    from tests.model_blocks import ideal_blocks

    blocks = ideal_blocks()
    loop = noise.LoopValues(icp=13e-6, kvco=2.5e9, n=20, r1=blocks.r1, c1=blocks.c1, c2=blocks.c2,
                            r3=blocks.r3, c3=blocks.c3, r4=blocks.r4, c4=blocks.c4)
    ugf, margin = noise.crossover(loop)
    expected_ugf, expected_margin = margins(blocks, 13e-6, 2.5e9, 20)
    assert ugf == pytest.approx(expected_ugf, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_wander_rate_of_a_random_walk_with_jitter_on_top():
    rng = np.random.default_rng(3)
    period = 1e-9
    walk = np.cumsum(rng.normal(0, 20e-15, 20000))
    wander = walk + rng.normal(0, 50e-15, walk.size)
    assert noise.wander_rate(wander, period) == pytest.approx((20e-15) ** 2 / period, rel=0.1)
    assert noise.wander_rate(2 * wander, period) == pytest.approx(4 * (20e-15) ** 2 / period, rel=0.1)
    with pytest.raises(noise.NoiseError):
        noise.wander_rate(wander[:10], period)


# Pedestal stand-in of the oscillator transients

def test_vco_with_the_bias_generator_or_its_current():
    kit = bench.Kit("header.spice", "netlist.spice", "tt", 1.8, 27.0)
    with_bias = "\n".join(bench.vco_instance(kit, 3))
    assert re.search(r"(?m)^Xbias .* bias_gen$", with_bias)
    stand_in = bench.vco_instance(kit, 3, pedestal=4.93e-6)
    assert "Ipedestal iped 0 DC 4.930000e-06" in stand_in
    assert not any("bias_gen" in line for line in stand_in)


def test_pedestal_current_from_its_meter(tmp_path, monkeypatch):
    kit = bench.Kit("header.spice", "netlist.spice", "tt", 1.8, 27.0)
    (tmp_path / "netlist.spice").write_text("")
    kit.netlist = str(tmp_path / "netlist.spice")
    decks = []

    def fake_run(path, kit_, step):
        decks.append(path.read_text())
        return "i(vpedestal) = -4.93486e-06\n"

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    assert bench.pedestal_current(kit, tmp_path, 2, 1.35869) == pytest.approx(4.93486e-6)
    assert bench.pedestal_current(kit, tmp_path, 2, 1.358691) == pytest.approx(4.93486e-6)
    assert len(decks) == 1
    assert re.search(r"(?m)^Xbias .* iped_bias .* bias_gen$", decks[0])
    assert "Vpedestal iped_bias iped 0" in decks[0]


@pytest.mark.parametrize("log", ["", "i(vpedestal) = 4.9e-06\n", "i(vpedestal) = -2e-3\n"])
def test_pedestal_current_missing_or_out_of_sense_fails(tmp_path, monkeypatch, log):
    kit = bench.Kit("header.spice", str(tmp_path / "netlist.spice"), "tt", 1.8, 27.0)
    (tmp_path / "netlist.spice").write_text("")
    monkeypatch.setattr(bench, "run_ngspice", lambda path, kit_, step: log)
    with pytest.raises(bench.BenchError):
        bench.pedestal_current(kit, tmp_path, 2, 1.35)
