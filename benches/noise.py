#!/usr/bin/env python3
"""Noise characterisation of one corner's blocks and the loop's noise budget."""

import json
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.kit import (  # noqa: E402
    KitError, find_mosfets, netlist_views, run_deck, standard_cells, subcircuits, views_label)
from measure.edges import crossings  # noqa: E402
from measure.waveform import load_waveform  # noqa: E402
from model import noise  # noqa: E402

FREF = 50e6
TARGET = noise.F_CARRIER
N_INTEGER = 20
MEAN_FRACTIONAL = 20.05

# Lock point search
SEARCH_GUESS = {"tt": (4, 1.45), "slow": (3, 1.36), "fast": (8, 1.53)}
SEARCH_STEP = 0.04
SEARCH_TOLERANCE = 2e-3
SEARCH_RUNS = 6

# Charge kicks for the sensitivity: 1 fC is about 1% of a ring node's swing charge
STEP = 5e-12
START_UP = 30e-9
KICKS = 36
KICK_CYCLES = 5
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
GOLDEN = 0.6180339887498949

# Frozen bias points over one cycle, and the .noise grid
FROZEN_POINTS = 16
NOISE_GRID = "dec 5 1e3 1e8"
FIT_BAND = (1e3, 1e8)

# Nets inside the vco subcircuit
RING_NODES = ("p1", "p2", "p3")
RING_SUPPLY = "vring"
RING_PATH = "xvco.xring"
PEDESTAL_CASCODE = ("sky130_fd_pr__pfet_01v8", {"gate": "VSS", "drain": "VRING"})

# Assumed floor of the reference buffer, and of the detector with the mmd, at REF
REFERENCE_FLOOR_DBC = -150.0
DETECTOR_FLOOR_DBC = -150.0

SEQUENCE_EDGES = 1 << 20
EDGE_CYCLES = 1 << 15
EDGE_SEGMENT = 1 << 13

# Seeded noise for the check of the sensitivity, about 1 fC a sample
NOISE_CHECK_STEP = 20e-12
NOISE_CHECK_DENSITY = 1e-19
NOISE_CHECK_CYCLES = 400


class BenchError(RuntimeError):
    """The bench could not produce a figure."""


@dataclass
class Kit:
    header: str
    netlist: str
    corner: str
    vdd: float
    temperature: float
    cpu: dict = field(default_factory=dict)
    pedestal: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ.get("SIGNOFF_TEMP", "27")))
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run under signoff") from None

    def charge(self, step, seconds):
        self.cpu[step] = self.cpu.get(step, 0.0) + seconds


# ngspice

def write_deck(path, lines, kit, levels=()):
    """Write a deck with the kit cells that it and its levels use beyond the netlist."""
    text = "\n".join(lines) + "\n"
    used = [text] + [Path(level).read_text() for level in levels]
    cells = path.with_name(path.stem + "_kit_cells.spice")
    cells.write_text(standard_cells(used, Path(kit.netlist).read_text()))
    text = text.replace(f".include {kit.netlist}", f".include {kit.netlist}\n.include {cells}", 1)
    path.write_text(text)
    return path


def run_ngspice(path, kit, step):
    returncode, text, seconds = run_deck(path)
    kit.charge(step, seconds)
    if returncode != 0 or re.search(r"(?m)^\s*Error|Simulation interrupted|doAnalyses", text):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {path.name} (rc {returncode}):\n{tail}")
    return text


def read_raw(path):
    """Vectors of each real plot in an ASCII raw file, as a list of dicts."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("Title:")] + [len(lines)]
    plots = []
    for begin, end in zip(starts[:-1], starts[1:]):
        block = lines[begin:end]
        header = {}
        k = 0
        while k < len(block) and not block[k].startswith("Variables:"):
            key, _, value = block[k].partition(":")
            header[key.strip()] = value.strip()
            k += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise BenchError(f"{path}: plot without its sizes") from None
        if header.get("Flags") != "real":
            raise BenchError(f"{path}: plot '{header.get('Plotname')}' is not real")
        names = [block[k + 1 + j].split()[1] for j in range(count)]
        k += 1 + count
        if k >= len(block) or block[k].strip() != "Values:":
            raise BenchError(f"{path}: no Values section")
        tokens = " ".join(block[k + 1:]).split()
        if len(tokens) != points * (count + 1):
            raise BenchError(f"{path}: {len(tokens)} values where {points * (count + 1)} are due")
        try:
            data = np.asarray(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise BenchError(f"{path}: unreadable value") from None
        plots.append({name: data[:, j] for j, name in enumerate(names)})
    if not plots:
        raise BenchError(f"{path}: no plot")
    return plots


# Oscillator deck

def subckt_ports(path, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+((?:.*\n\+.*|.*))", Path(path).read_text())
    if not match:
        raise BenchError(f"{path}: no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def check_vco_nets():
    """The ring nets that the bench holds and kicks must be nets of the vco subcircuit.

    ngspice takes an unknown hierarchical name as a new node without a word, so a
    renamed net would leave the sources hanging and the noise silent.
    """
    text = Path(ROOT / "circuits/vco.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+vco\b(.*?)^\.ends", text)
    if not body:
        raise BenchError("circuits/vco.spice: no vco subcircuit")
    tokens = {token.lower() for line in body.group(1).splitlines()
              if line.strip() and not line.lstrip().startswith("*") for token in line.split()}
    missing = [net for net in RING_NODES + (RING_SUPPLY,) if net not in tokens]
    if missing:
        raise BenchError(f"vco has no net {', '.join(missing)}; set RING_NODES and RING_SUPPLY")


def port_nets(cell, nets_by_port):
    """Nets of a subcircuit's ports in order; nets_by_port maps the upper-case name to a net or None."""
    nets = []
    for port in subckt_ports(ROOT / f"circuits/{cell}.spice", cell):
        net = nets_by_port(port.upper())
        if net is None:
            raise BenchError(f"{cell} port {port} has no connection in the noise bench")
        nets.append(net)
    return nets


def bias_nets(iped, iref):
    """bias_gen enabled with calibration off, IPED and IREF on the given nets, other outputs on their own."""
    fixed = {"EN": "vdd", "VDD": "vdd", "VSS": "0", "IPED": iped, "IREF": iref}
    return port_nets("bias_gen", lambda port: fixed.get(port, "0" if port.startswith("CAL")
                                                        else f"bias_{port.lower()}"))


def vco_instance(kit, band, pedestal=None, pedestal_net="iped"):
    """The vco with its control pins driven and two kit inverters loading CKV.

    With pedestal (A), IPED sinks that current from an ideal source in place of the bias
    generator, whose output it is at the operating point.
    """
    check_vco_nets()
    band_bits = {f"BAND{k}": (band >> k) & 1 for k in range(4)}
    fixed = {"VCTRL": "vctrl", "CKV": "ckv", "VDD": "vdd", "VSS": "0", "IPED": "iped"}
    nets = port_nets("vco", lambda port: f"b{port[-1]}" if port in band_bits else fixed.get(port))
    lines = [f"V{name.lower()} b{name[-1]} 0 {kit.vdd * bit}" for name, bit in band_bits.items()]
    if "iped" in nets and pedestal is not None:
        lines.append(f"Ipedestal iped 0 DC {pedestal:.6e}")
    elif "iped" in nets:
        lines += pedestal_bias(pedestal_net)
    # The mmd would change CKV's load every DIV cycle and break the constant period
    # that the kick fit relies on, so its first cell and div2 are stood in by gates.
    lines += [f"Vdd vdd 0 {kit.vdd}",
              f"Xvco {' '.join(nets)} vco",
              "Xload1 ckv 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2",
              "Xload2 ckv 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2",
              "Cwire ckv 0 20f"]
    return lines


def pedestal_bias(iped="iped"):
    """The bias generator's pedestal output, with its own noise, on the vco's IPED pin."""
    # IREF normally feeds the pump's reference diode; a diode-connected kit PMOS stands in.
    return [f"Xbias {' '.join(bias_nets(iped, 'iref_bias'))} bias_gen",
            "Xirefload iref_bias iref_bias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=20"]


def pedestal_current(kit, workdir, band, vctrl):
    """Current that the bias generator sinks from IPED at the vco's operating point (A).

    The bias generator holds about half the devices of an oscillator deck and nothing of
    the ring's timing, so the transients take this current from an ideal source. At tt the
    ring's frequency came out the same to 1e-8 either way.
    """
    key = (band, round(vctrl, 5))
    if key not in kit.pedestal:
        lines = [
            f"* pedestal current at {kit.corner}, band {band}",
            f".include {kit.header}",
            f".include {kit.netlist}",
            f".include {ROOT / 'circuits/vco.spice'}",
            f"Vctrl vctrl 0 {vctrl:.5f}",
            *vco_instance(kit, band, pedestal_net="iped_bias"),
            "Vpedestal iped_bias iped 0",
            ".control", "set num_threads=1", "op", "print i(vpedestal)", ".endc", ".end",
        ]
        path = write_deck(workdir / f"pedestal_{len(kit.pedestal)}.cir", lines, kit,
                          [ROOT / "circuits/vco.spice"])
        log = run_ngspice(path, kit, "pedestal current")
        found = re.search(r"i\(vpedestal\)\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"{path.name}: no pedestal current printed")
        sink = -float(found.group(1))
        if not 0 < sink < 1e-3:
            raise BenchError(f"{path.name}: pedestal current of {sink:.3e} A")
        kit.pedestal[key] = sink
    return kit.pedestal[key]


def oscillator_deck(kit, path, band, vctrl, stop, extra=(), saves=("ckv",)):
    levels = [ROOT / "circuits/vco.spice"]
    lines = [
        f"* noise bench oscillator at {kit.corner}, band {band}",
        f".include {kit.header}",
        f".include {kit.netlist}",
        *[f".include {level}" for level in levels],
        f"Vctrl vctrl 0 {vctrl:.5f}",
        *vco_instance(kit, band, pedestal_current(kit, path.parent, band, vctrl)),
        *extra,
        f".ic v(xvco.{RING_NODES[0]})=0",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"save {' '.join(saves)}",
        f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"linearize {' '.join(saves)}",
        f"wrdata {path.stem}.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return write_deck(path, lines, kit, levels)


def oscillator_frequency(kit, workdir, band, vctrl, index):
    path = oscillator_deck(kit, workdir / f"search_{index}.cir", band, vctrl, 45e-9)
    run_ngspice(path, kit, "lock point")
    t, ckv = load_waveform(path.with_suffix(".txt"), ["ckv"])
    edges = crossings(t, ckv, kit.vdd / 2)
    edges = edges[edges > 20e-9]
    if edges.size < 10:
        raise BenchError(f"band {band} at {vctrl:.3f} V: the ring does not run")
    return (edges.size - 1) / (edges[-1] - edges[0])


def lock_point(kit, workdir, band, guess, slope=None):
    """VCTRL at which the ring runs at the target, and the gain there, by secant steps.

    slope (Hz/V, from the measured blocks) aims the second run; without it the
    second run is SEARCH_STEP above the first.
    """
    first = oscillator_frequency(kit, workdir, band, guess, 0)
    if abs(first - TARGET) < SEARCH_TOLERANCE * TARGET:
        step = SEARCH_STEP / 4
    elif slope:
        step = float(np.clip((TARGET - first) / slope, -0.15, 0.15))
    else:
        step = SEARCH_STEP
    points = [(guess, first), (guess + step, oscillator_frequency(kit, workdir, band, guess + step, 1))]
    for index in range(2, SEARCH_RUNS):
        if min(abs(f - TARGET) for _, f in points) < SEARCH_TOLERANCE * TARGET:
            break
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise BenchError(f"band {band}: flat tuning near {v1:.3f} V")
        v2 = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        v2 = float(np.clip(v2, v1 - 0.15, v1 + 0.15))
        points.append((v2, oscillator_frequency(kit, workdir, band, v2, index)))
    vctrl, frequency = min(points, key=lambda point: abs(point[1] - TARGET))
    if abs(frequency - TARGET) > SEARCH_TOLERANCE * TARGET:
        raise BenchError(f"band {band}: {frequency / 1e9:.4f} GHz after {len(points)} runs")
    (v0, f0), (v1, f1) = sorted(points[-2:])
    return vctrl, frequency, (f1 - f0) / (v1 - v0)


# Sensitivity by charge kicks

def kick_source(first_edge, period):
    """PWL current into the first ring node: KICKS triangles at spread phases."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points, times = ["0 0"], []
    for k in range(KICKS):
        start = first_edge + (k * KICK_CYCLES + (k * GOLDEN) % 1.0) * period
        times.append(start + KICK_WIDTH / 2)
        points += [f"{start:.12e} 0", f"{start + KICK_WIDTH / 2:.12e} {peak:.6e}",
                   f"{start + KICK_WIDTH:.12e} 0"]
    return f"Ikick 0 xvco.{RING_NODES[0]} PWL({' '.join(points)})", np.asarray(times)


def sensitivity_run(kit, workdir, band, vctrl, frequency):
    """Two transients, with KICKS charge kicks and without; the kick results and the ring's cycle."""
    period = 1 / frequency
    first_edge = START_UP + 3 * period
    source, kick_times = kick_source(first_edge, period)
    stop = kick_times[-1] + (KICK_CYCLES + 2) * period
    nodes = [f"xvco.{node}" for node in RING_NODES + (RING_SUPPLY,)]
    saves = ["ckv"] + nodes
    runs = {}
    for name, extra in (("kicks", [source]), ("plain", [])):
        path = oscillator_deck(kit, workdir / f"{name}.cir", band, vctrl, stop, extra, saves)
        run_ngspice(path, kit, "charge kicks")
        runs[name] = load_waveform(path.with_suffix(".txt"), saves)
    edges = {name: crossings(run[0], run[1], kit.vdd / 2) for name, run in runs.items()}
    delays, measured_period, phases = noise.kick_shifts(edges["kicks"], edges["plain"], kick_times)

    # The cycle before the first kick gives the frozen bias points
    t, _, *voltages = runs["plain"]
    before = edges["plain"][edges["plain"] < kick_times[0] - period / 4]
    if before.size < 2:
        raise BenchError("no whole cycle before the first kick")
    start = before[-2]
    sample_phases = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    samples = np.array([np.interp(start + sample_phases * measured_period, t, v) for v in voltages])
    return {
        "sensitivity": delays / KICK_CHARGE,
        "kick_phases": phases % 1.0,
        "period": measured_period,
        "frozen": samples.T,
        "frozen_phases": sample_phases,
    }


def ring_at_lock(kit, workdir, band, guess, slope=None):
    """Lock point, the kick runs there and the sensitivity's Fourier fit."""
    vctrl, frequency, kvco = lock_point(kit, workdir, band, guess, slope)
    kicks = sensitivity_run(kit, workdir, band, vctrl, frequency)
    return vctrl, frequency, kvco, kicks, noise.fourier_fit(kicks["kick_phases"], kicks["sensitivity"])


def noise_check(kit, workdir, band, vctrl, frequency, sensitivity_coefficients, density, seed=1):
    """A check of the sensitivity: seeded white current noise into the first ring node.

    The noise is a PWL of Gaussian samples every NOISE_CHECK_STEP with a one-sided
    density of density (A^2/Hz), far above the devices' own so that it stands clear
    of the simulator's numerical noise, yet about 1 fC a sample, inside the kicks'
    linear range. Its timing wander against a run without it grows by
    mean(h^2) density / 2 per second; the slope of the wander's variance over short lags
    (noise.wander_rate) sets aside what does not accumulate. Returns the ratio of
    measured to predicted, both, and the cycles used. A check of the method, not a
    jitter figure.
    """
    period = 1 / frequency
    start = START_UP + 3 * period
    stop = start + NOISE_CHECK_CYCLES * period
    rng = np.random.default_rng(seed)
    times = np.arange(start, stop, NOISE_CHECK_STEP)
    samples = rng.normal(0.0, np.sqrt(density / (2 * NOISE_CHECK_STEP)), times.size)
    points = " ".join(f"{t:.12e} {i:.6e}" for t, i in zip(times, samples))
    # Zero up to the first sample, so the source does not ramp through the start-up
    source = f"Inoise 0 xvco.{RING_NODES[0]} PWL(0 0 {start - NOISE_CHECK_STEP:.12e} 0 {points})"
    edges = {}
    for name, extra in (("seeded", [source]), ("quiet", [])):
        path = oscillator_deck(kit, workdir / f"{name}.cir", band, vctrl, stop + 3 * period, extra, ["ckv"])
        run_ngspice(path, kit, "noise check")
        t, ckv = load_waveform(path.with_suffix(".txt"), ["ckv"])
        edges[name] = crossings(t, ckv, kit.vdd / 2)
    if abs(edges["seeded"].size - edges["quiet"].size) > 1:
        raise BenchError(f"the seeded run has {edges['seeded'].size} edges against {edges['quiet'].size}; "
                         "the noise is not small")
    count = min(edges["seeded"].size, edges["quiet"].size)
    inside = (edges["quiet"][:count] > start + 3 * period) & (edges["quiet"][:count] < stop)
    wander = (edges["seeded"][:count] - edges["quiet"][:count])[inside]
    measured = noise.wander_rate(wander, period)
    phases = np.linspace(0, 1, 256, endpoint=False)
    predicted = float(np.mean(noise.fourier_eval(sensitivity_coefficients, phases) ** 2)) * density / 2
    return measured / predicted, measured, predicted, wander.size


# Silent kit resistors inside the blocks

def subckt_library(netlist):
    """Ports and element lines of every subcircuit that the noise decks place, by lower-case name.

    The blocks are read from the sign-off netlist, the one simulated, so that a drawn cell is
    walked as extracted. Only the vco level above them comes from circuits/.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"sign-off netlist not readable: {error}") from None
    return subcircuits(text + "\n" + (ROOT / "circuits/vco.spice").read_text())


def resistor_instances(top, models, library):
    """Every instance of the given resistor models under the top-level instances.

    top: (instance name, nets, subcircuit) as placed in the deck. Returns
    (path, net a, net b, model, parameters) with nets in ngspice's flattened names.
    """
    found = []

    def walk(path, subckt, connection):
        ports, elements = library[subckt]
        mapping = {port.lower(): net for port, net in zip(ports, connection)}

        def flat(net):
            net = net.lower()
            if net == "0":
                return "0"
            return mapping.get(net, f"{path}.{net}")

        for tokens in elements:
            positional = [t for t in tokens[1:] if "=" not in t]
            params = " ".join(t for t in tokens[1:] if "=" in t)
            if not positional:
                continue
            name, nets, kind = tokens[0].lower(), positional[:-1], positional[-1].lower()
            if kind in models:
                found.append((f"{path}.{name}", flat(nets[0]), flat(nets[1]), kind, params))
            elif kind in library:
                walk(f"{path}.{name}", kind, [flat(n) for n in nets])

    for name, nets, subckt in top:
        walk(name.lower(), subckt.lower(), [n.lower() for n in nets])
    return found


def resistor_values(kit, workdir, instances):
    """Resistance of each instance alone, from 1 uA through it."""
    if not instances:
        return []
    lines = [f"* resistance of the silent resistors at {kit.corner}", f".include {kit.header}"]
    for k, (_, _, _, model, params) in enumerate(instances):
        lines += [f"Itest{k} 0 top{k} dc 1u", f"Xr{k} top{k} 0 0 {model} {params}"]
    lines += [".control", "set num_threads=1", "op",
              *[f"print v(top{k})" for k in range(len(instances))], ".endc", ".end"]
    path = workdir / "silent_values.cir"
    path.write_text("\n".join(lines) + "\n")
    log = run_ngspice(path, kit, "resistors")
    values = []
    for k in range(len(instances)):
        found = re.search(rf"v\(top{k}\)\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"{path.name}: no resistance for {instances[k][0]}")
        values.append(float(found.group(1)) / 1e-6)
    return values


def top_instances(lines, library):
    """Project subcircuits placed in a deck, as (name, nets, subcircuit)."""
    placed = []
    for line in lines:
        tokens = [t for t in line.split() if "=" not in t]
        if tokens and tokens[0][0] in "xX" and tokens[-1].lower() in library:
            placed.append((tokens[0], tokens[1:-1], tokens[-1]))
    return placed


def silent_lines(instances, input_source, output, stem):
    """Deck and control lines that run one AC transfer from each resistor's terminals to output."""
    netlist, control = [], [f"alter @{input_source}[acmag] = 0"]
    for k, (_, a, b, _, _) in enumerate(instances):
        netlist.append(f"Iadd{k} {a} {b} dc 0 ac 0")
        control += [f"alter @iadd{k}[acmag] = 1", f"ac {NOISE_GRID}", f"wrdata {stem}_{k}.txt {output}",
                    f"alter @iadd{k}[acmag] = 0"]
    return netlist, control


def silent_densities(workdir, instances, values, stem, temperature):
    """Output density of each silent resistor's 4kT/R, added by hand, by instance path."""
    out = {}
    for k, ((path, *_), resistance) in enumerate(zip(instances, values)):
        data = np.loadtxt(workdir / f"{stem}_{k}.txt", ndmin=2)
        if data.shape[1] < 3:
            raise BenchError(f"{stem}_{k}.txt: no complex transfer")
        gain = data[:, 1] ** 2 + data[:, 2] ** 2
        out[path] = noise.thermal_density(resistance, temperature) / resistance ** 2 * gain
    return out


# Device noise at frozen bias points

def frozen_noise(kit, workdir, band, vctrl, frozen, silent_models=()):
    """Noise current into the first ring node, and VRING's noise referred to VCTRL, at each point.

    In the first run every ring node and VRING are held by sources, and the current
    noise into the first node is read through a current-controlled source. In the
    second the ring nodes are held and VRING is free, so the follower, pedestal and
    their bias show as VCTRL noise. Per-device spectra come with each run.
    """
    holds = []
    for j, node in enumerate(RING_NODES):
        holds.append(f"Vhold{j} xvco.{node} 0 0")
    holds.append(f"Vholds xvco.{RING_SUPPLY} 0 0")
    holds.append("Hsense sense 0 Vhold0 1")
    lines = [
        f"* frozen ring points at {kit.corner}, band {band}",
        f".include {kit.header}",
        f".include {kit.netlist}",
        f".include {ROOT}/circuits/vco.spice",
        f"Vctrl vctrl 0 {vctrl:.5f} ac 1",
        *vco_instance(kit, band),
        *holds,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    for point, values in enumerate(frozen):
        lines += [f"alter vhold{j} dc = {values[j]:.6f}" for j in range(len(RING_NODES))]
        lines += [f"alter vholds dc = {values[-1]:.6f}",
                  f"noise v(sense) vctrl {NOISE_GRID} 1",
                  f"setplot noise{2 * point + 1}",
                  f"write ring_{point}.raw"]
    lines += [".endc", ".end"]
    path = write_deck(workdir / "frozen_ring.cir", lines, kit,
                      [ROOT / "circuits/vco.spice"])
    run_ngspice(path, kit, "frozen points")

    supply_lines = [line for line in lines if not line.startswith("Vholds")]
    supply_lines = [line for line in supply_lines if not line.startswith("alter vholds")]
    supply_lines = [line.replace("noise v(sense)", f"noise v(xvco.{RING_SUPPLY})")
                    .replace("write ring_", "write supply_") for line in supply_lines]

    # Silent kit resistors: their 4kT/R through an AC run each, at the last point
    library = subckt_library(kit.netlist)
    silent = resistor_instances(top_instances(supply_lines, library), silent_models, library)
    values = resistor_values(kit, workdir, silent)
    netlist, control = silent_lines(silent, "vctrl", f"v(xvco.{RING_SUPPLY})", "supply_silent")
    end = supply_lines.index(".endc")
    supply_lines = supply_lines[:end] + control + supply_lines[end:]
    start = supply_lines.index(".control")
    supply_lines = supply_lines[:start] + netlist + supply_lines[start:]
    supply = write_deck(workdir / "frozen_supply.cir", supply_lines, kit,
                        [ROOT / "circuits/vco.spice"])
    run_ngspice(supply, kit, "frozen points")

    ring, vring = [], []
    for point in range(len(frozen)):
        ring.append(noise_plot(workdir / f"ring_{point}.raw"))
        vring.append(noise_plot(workdir / f"supply_{point}.raw"))
    added = silent_densities(workdir, silent, values, "supply_silent", kit.temperature)
    return ring, vring, added


COMPONENT = re.compile(r"(\.(1overf|id|ig[bsd]|rb[dps][bds]|r[dgs])|_1overf|_thermal)$")


def noise_plot(path):
    """Frequency, total output density and per-device output densities, all squared."""
    plots = [p for p in read_raw(path) if "onoise_spectrum" in p]
    if len(plots) != 1:
        raise BenchError(f"{path}: expected one noise spectrum plot")
    plot = plots[0]
    devices = {}
    for name, values in plot.items():
        match = re.fullmatch(r"onoise[._]([a-z])\.(.+)", name)
        if match and not COMPONENT.search(name):
            devices[match.group(2)] = values ** 2
    if not devices:
        raise BenchError(f"{path}: no per-device noise")
    total = plot["onoise_spectrum"] ** 2
    if not np.allclose(sum(devices.values()), total, rtol=1e-3, atol=0):
        raise BenchError(f"{path}: the per-device densities do not add up to the total")
    return {"f": plot["frequency"], "output": total, "input": plot["inoise_spectrum"] ** 2,
            "devices": devices}


def split_points(f, densities):
    """White and flicker coefficients of each point's density."""
    band = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    pairs = [noise.split_white_flicker(f[band], d[band]) for d in densities]
    return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])


def ring_parts(netlist_text):
    """ring_core's instances that the supply run groups apart: ring stages and the pedestal.

    Found by the nets they touch, so that the schematic's names and the extraction's numbers
    serve alike. A stage transistor touches a ring node. The pedestal part touches IPED or the
    pedestal cascode's source, or a node inside a resistor chain from those (the bias filter
    drawn in segments). That covers the mirror, reference diode, bypass and gate filter but
    not the drain limit, whose gate shares the bias line.
    """
    library = subcircuits(netlist_text)
    if "ring_core" not in library:
        raise BenchError("no subcircuit ring_core in the sign-off netlist")
    model, nets = PEDESTAL_CASCODE
    try:
        cascodes = {instance for instance, _ in find_mosfets(netlist_text, "ring_core", model, **nets)}
    except KitError as error:
        raise BenchError(str(error)) from None
    elements = {tokens[0].lower(): [t.lower() for t in tokens[1:] if "=" not in t]
                for tokens in library["ring_core"][1]}
    pedestal_nets = {"iped"}
    for instance in cascodes:
        pedestal_nets |= {elements[instance][0], elements[instance][2]} - {RING_SUPPLY}

    # Nodes inside a resistor chain: two resistor ends and nothing but capacitors besides
    resistors = {instance: positional[:2] for instance, positional in elements.items()
                 if "__res_" in positional[-1]}
    ends, others = {}, set()
    for instance, positional in elements.items():
        if instance in resistors:
            for net in positional[:2]:
                ends[net] = ends.get(net, 0) + 1
        elif not (instance.startswith("c") or "__cap_" in positional[-1]):
            others |= set(positional[:-1])
    chain = {net for net, count in ends.items() if count == 2 and net not in others}
    grown = True
    while grown:
        grown = False
        for a, b in resistors.values():
            for near, far in ((a, b), (b, a)):
                if near in pedestal_nets and far in chain and far not in pedestal_nets:
                    pedestal_nets.add(far)
                    grown = True

    parts = {}
    for instance, positional in elements.items():
        touched = set(positional[:-1])
        if "fet" in positional[-1] and touched & set(RING_NODES):
            parts[instance] = "stage"
        elif touched & pedestal_nets:
            parts[instance] = "pedestal"
    return parts


def supply_group(device, parts):
    """Group of a device in the supply run; parts comes from ring_parts."""
    names = device.split(".")
    if names[0] == "xbias":
        return "pedestal_bias"
    ring = RING_PATH.split(".")
    if names[:len(ring)] == ring and len(names) > len(ring) and parts.get(names[len(ring)]) == "pedestal":
        return "pedestal"
    return "follower"


def ring_stage(device, parts):
    names = device.split(".")
    ring = RING_PATH.split(".")
    return names[:len(ring)] == ring and len(names) > len(ring) and parts.get(names[len(ring)]) == "stage"


# Charge pump at its lock state

def pump_nets(code, up):
    levels = {"UP": up, "UPB": not up, "DN": False, "DNB": True, "OFFSET_EN": True}
    fixed = {"VCAL": "vlock", "C1TOP": "vlock", "OUT": "out", "IREF": "iref", "VDD": "vdd", "VSS": "0"}

    def net(port):
        if port in levels:
            return "vdd" if levels[port] else "0"
        if re.fullmatch(r"CODE\d+", port):
            return "vdd" if (code >> int(port[4:])) & 1 else "0"
        # The offset keeps its plain quarter of the code at N = 20
        if port.startswith(("PRECHARGE", "OFFSET_SCALE")):
            return "0"
        return fixed.get(port)

    return port_nets("charge_pump", net)


def pump_noise(kit, workdir, code, vctrl, silent_models=()):
    """Output current noise of the pump with its bias, UP on and UP off, offset on in both.

    Silent kit resistors get their 4kT/R by hand in each state, through an AC run.
    """
    results = {}
    library = subckt_library(kit.netlist)
    for state in ("on", "off"):
        extra = []
        if "IPED" in [p.upper() for p in subckt_ports(ROOT / "circuits/bias_gen.spice", "bias_gen")]:
            extra.append("Xpedload bias_iped bias_iped vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=4")
        lines = [
            f"* pump noise at {kit.corner}, code {code}, UP {state}",
            f".include {kit.header}",
            f".include {kit.netlist}",
            f"Vdd vdd 0 {kit.vdd}",
            f"Vlock vlock 0 {vctrl:.5f} ac 1",
            "Vhold out vlock 0",
            "Hsense sense 0 Vhold 1",
            f"Xpump {' '.join(pump_nets(code, state == 'on'))} charge_pump",
            f"Xbias {' '.join(bias_nets('bias_iped', 'iref'))} bias_gen",
            *extra,
        ]
        silent = resistor_instances(top_instances(lines, library), silent_models, library)
        netlist, control = silent_lines(silent, "vlock", "v(sense)", f"pump_{state}_silent")
        lines += netlist + [
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            "op",
            "print i(vhold)",
            f"noise v(sense) vlock {NOISE_GRID} 1",
            "setplot noise1",
            f"write pump_{state}.raw",
            *control,
            ".endc",
            ".end",
        ]
        path = write_deck(workdir / f"pump_{state}.cir", lines, kit)
        log = run_ngspice(path, kit, "pump")
        found = re.search(r"i\(vhold\)\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"{path.name}: no output current printed")
        plot = noise_plot(workdir / f"pump_{state}.raw")
        plot["current"] = float(found.group(1))
        values = resistor_values(kit, workdir, silent)
        plot["silent"] = silent_densities(workdir, silent, values, f"pump_{state}_silent", kit.temperature)
        results[state] = plot
    return results


def pump_group(device):
    return "pump_bias" if device.startswith("xbias.") else "pump"


# Kit resistors: .noise against 4kTR on one resistor of each kind

def resistor_kinds(netlist_text, cells):
    """First instance of each kit resistor model in the given cells of a netlist."""
    library = subcircuits(netlist_text)
    kinds = {}
    for cell in cells:
        if cell.lower() not in library:
            raise BenchError(f"no subcircuit {cell} in the netlist")
        for tokens in library[cell.lower()][1]:
            positional = [t for t in tokens if "=" not in t]
            if len(positional) == 5 and positional[-1].lower().startswith("sky130_fd_pr__res_"):
                params = " ".join(t for t in tokens if "=" in t)
                kinds.setdefault(positional[-1].lower(), (cell, tokens[0], params))
    return kinds


def resistor_check(kit, workdir, netlist_text, cells):
    """ngspice's noise of one resistor of each kind against 4kTR at its own resistance."""
    results = {}
    kinds = resistor_kinds(netlist_text, cells)
    for index, (model, (block, instance, params)) in enumerate(sorted(kinds.items())):
        lines = [
            f"* single {model} as in {block} {instance}",
            f".include {kit.header}",
            "Itest 0 top dc 1u ac 1",
            f"Xr top 0 0 {model} {params}",
            ".control",
            "set num_threads=1",
            "op",
            "print v(top)",
            "noise v(top) itest dec 1 1e3 1e4",
            "setplot noise1",
            "print onoise_spectrum",
            ".endc",
            ".end",
        ]
        path = workdir / f"resistor_{index}.cir"
        path.write_text("\n".join(lines) + "\n")
        log = run_ngspice(path, kit, "resistors")
        volts = re.search(r"v\(top\)\s*=\s*(\S+)", log)
        density = re.findall(r"(?m)^0\s+\S+\s+(\S+)", log)
        if not volts or not density:
            raise BenchError(f"{path.name}: resistance or noise not printed")
        resistance = float(volts.group(1)) / 1e-6
        simulated = float(density[-1]) ** 2
        expected = noise.thermal_density(resistance, kit.temperature)
        results[model] = {"block": block, "resistance": resistance, "simulated": simulated,
                          "expected": expected, "silent": simulated < 0.5 * expected}
    return results


# Budget

PLAN_FILTER = {"r1": 3.7e3, "c1": 250e-12, "c2": 7e-12, "r3": 7.4e3, "c3": 1.2e-12,
               "r4": 7.4e3, "c4": 1.2e-12}
PLAN_LOOP_GAIN = 13e-6 * 2.5e9


def log_interp(f, grid, values):
    """Density on f from its values on a coarser log grid; zero stays zero."""
    values = np.asarray(values, dtype=float)
    if not np.any(values > 0):
        return np.zeros_like(f)
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(values, 1e-300))))


def floor_density(f, level_dbc):
    return noise.phase_psd_from_dbc(level_dbc) * np.ones_like(f)


def gain_count_code(blocks, oscillator, band, vctrl):
    """The pump code that pump_gain sets at N = 20 from the gain count at this lock point."""
    from model.control import GAIN_CYCLES, GAIN_RATIO, gain_taps, pump_code

    low, high = gain_taps(blocks.vcal_taps, vctrl)
    counts = [float(oscillator.frequency(band, v)) * GAIN_CYCLES / blocks.fref / GAIN_RATIO
              for v in (low, high)]
    return pump_code(N_INTEGER, round(counts[1] - counts[0]))


def lock_from_blocks(blocks, band=None, code=None):
    """Band, VCTRL, pump code and loop values at 1.0 GHz and N = 20 from measured blocks.

    Without a band, the one whose 1.0 GHz point lies nearest the window's middle is
    taken. Without a code, the one that the gain count and pump_gain would set.
    """
    from model.loop import Oscillator, Pump

    oscillator = Oscillator(blocks)
    middle = sum(blocks.window) / 2
    if band is None:
        choices = [(abs(v - middle), b) for b in blocks.bands
                   if (v := oscillator.voltage_for(b, TARGET)) is not None]
        if not choices:
            raise BenchError(f"no band reaches {TARGET / 1e9:.2f} GHz in the measured curves")
        band = min(choices)[1]
    vctrl = oscillator.voltage_for(band, TARGET)
    if vctrl is None:
        raise BenchError(f"band {band} does not reach {TARGET / 1e9:.2f} GHz")
    kvco = oscillator.gain(band, vctrl)
    pump = Pump(blocks)
    if code is None:
        code = gain_count_code(blocks, oscillator, band, vctrl)
    icp = pump.current("up", code, vctrl)
    loop = noise.LoopValues(icp=icp, kvco=kvco, n=N_INTEGER, r1=blocks.r1, c1=blocks.c1,
                            c2=blocks.c2, r3=blocks.r3, c3=blocks.c3, r4=blocks.r4,
                            c4=blocks.c4, fref=blocks.fref)
    return band, vctrl, code, loop


def add_to_group(groups, name, f_points, white=0.0, flicker=0.0, shaped=None):
    """Add a device's white and flicker coefficients, or its density on f_points, to its group."""
    entry = groups.setdefault(name, [0.0, 0.0, np.zeros_like(f_points)])
    entry[0] += white
    entry[1] += flicker
    if shaped is not None:
        entry[2] = entry[2] + shaped


def group_densities(groups, f, f_points, transfer):
    """Each group's density on f through its transfer, named as the budget prints it."""
    return {name.replace("_", " "): (white + flicker / f + log_interp(f, f_points, shaped)) * transfer
            for name, (white, flicker, shaped) in groups.items()}


def noise_budget(blocks, workdir, loop=None, band=None, vctrl=None, code=None,
                 reset_width=None, kit=None):
    """Phase-noise budget by source at N = 20 and mean N = 20.05, at this corner.

    blocks is the corner's measured Blocks (model/blocks.py) or None. With blocks the
    lock point, pump code and loop values come from them (lock_from_blocks). Without
    them, or where loop (noise.LoopValues at N = 20) is not given, the plan's filter
    values are used with the oscillator gain and pump current measured here.
    Returns the jitter figures in ps, the spur in dBc, by_source (ps rms at N = 20
    and 20.05), the spectra, the figures measured on the way and CPU seconds per step.
    """
    kit = kit or Kit.from_environment()
    workdir = Path(workdir) / "noise"
    workdir.mkdir(parents=True, exist_ok=True)
    notes = []
    if blocks is not None:
        band, vctrl, code, block_loop = lock_from_blocks(blocks, band, code)
        loop = loop or block_loop
        reset_width = blocks.reset_width if reset_width is None else reset_width
        notes.append(f"loop: this corner's measured blocks, band {band}, code {code}")
    reset_width = 0.3e-9 if reset_width is None else reset_width

    # Lock point and the ring's sensitivity
    guess_band, guess_vctrl = SEARCH_GUESS.get(kit.corner, SEARCH_GUESS["tt"])
    band = guess_band if band is None else band
    lock_vctrl, frequency, kvco, kicks, coefficients = ring_at_lock(
        kit, workdir, band, guess_vctrl if vctrl is None else vctrl, loop.kvco if loop is not None else None)
    sensitivity = noise.fourier_eval(coefficients, kicks["frozen_phases"])
    residual = kicks["sensitivity"] - noise.fourier_eval(coefficients, kicks["kick_phases"])
    notes.append(f"lock search and charge kicks with IPED sinking the bias generator's "
                 f"{kit.pedestal[(band, round(lock_vctrl, 5))] * 1e6:.3f} uA from an ideal source; "
                 ".noise with the bias generator itself")

    # Kit resistors against 4kTR; the silent kinds get theirs by hand
    netlist_text = Path(kit.netlist).read_text()
    resistors = resistor_check(kit, workdir, netlist_text,
                               ("loop_filter", "bias_gen", "ring_core", "band_bank", "charge_pump"))
    silent_models = {model for model, check in resistors.items() if check["silent"]}

    # Device noise at the frozen points, combined device by device
    ring, supply, supply_silent = frozen_noise(kit, workdir, band, lock_vctrl, kicks["frozen"],
                                               silent_models)
    f_points = ring[0]["f"]
    uniform = np.full(len(ring), 1 / len(ring))
    ring_timing = {"white": 0.0, "flicker": 0.0}
    for device in ring[0]["devices"]:
        white, flicker = split_points(f_points, [point["devices"][device] for point in ring])
        w, fl = noise.cyclostationary(uniform, sensitivity, white, flicker)
        ring_timing["white"] += w
        ring_timing["flicker"] += fl

    referred = {}
    parts = ring_parts(netlist_text)
    gains = [np.sqrt(point["output"] / np.maximum(point["input"], 1e-300)) for point in supply]
    for device in supply[0]["devices"]:
        if ring_stage(device, parts):
            continue
        densities = [point["devices"][device] / gain ** 2 for point, gain in zip(supply, gains)]
        white, flicker = split_points(f_points, densities)
        add_to_group(referred, supply_group(device, parts), f_points,
                     *noise.cyclostationary(uniform, np.ones_like(uniform), white, flicker))
    for device, density in supply_silent.items():
        add_to_group(referred, supply_group(device, parts), f_points, shaped=density / gains[-1] ** 2)

    # Pump with its bias at the lock code, UP on for the duty and off for the rest
    pump_code = code if code is not None else round(PLAN_LOOP_GAIN / kvco / 0.5e-6)
    pump = pump_noise(kit, workdir, pump_code, lock_vctrl, silent_models)
    icp = pump["on"]["current"] - pump["off"]["current"]
    if code is None and icp > 0 and abs(icp * kvco / PLAN_LOOP_GAIN - 1) > 0.1:
        # Without blocks the code is set as the gain count would, from the measured unit
        pump_code = max(1, round(pump_code * PLAN_LOOP_GAIN / kvco / icp))
        pump = pump_noise(kit, workdir, pump_code, lock_vctrl, silent_models)
        icp = pump["on"]["current"] - pump["off"]["current"]
    offset = -pump["off"]["current"]
    if icp <= 0 or offset <= 0:
        raise BenchError(f"pump currents out of sense: UP on {pump['on']['current']:.3e} A, "
                         f"UP off {pump['off']['current']:.3e} A (into the held output)")
    duty = offset / icp + reset_width * FREF
    # Bias noise scales every pump current alike, so its slow part follows the net
    # output current, which changes sign between the states and averages to zero.
    pump_parts = {}
    for device in pump["on"]["devices"]:
        white, flicker = split_points(f_points, [pump[state]["devices"][device] for state in ("on", "off")])
        signs = [1.0, -1.0] if pump_group(device) == "pump_bias" else [1.0, 1.0]
        add_to_group(pump_parts, pump_group(device), f_points,
                     *noise.cyclostationary([duty, 1 - duty], signs, white, flicker))
    for device in pump["on"]["silent"]:
        add_to_group(pump_parts, pump_group(device), f_points, shaped=duty * pump["on"]["silent"][device]
                     + (1 - duty) * pump["off"]["silent"][device])

    if silent_models:
        notes.append(f"silent in .noise, 4kTR added by hand: {', '.join(sorted(silent_models))}")

    # Loop
    if loop is None:
        loop = noise.LoopValues(icp=icp, kvco=kvco, n=N_INTEGER, **PLAN_FILTER)
        notes.append("loop: the plan's filter values with this bench's Kvco and pump current")
    ugf, margin = noise.crossover(loop)

    f = noise.frequency_grid()
    spectra = {N_INTEGER: {}, MEAN_FRACTIONAL: {}}
    for mean in spectra:
        this = loop.with_n(mean)
        transfer = noise.transfers(this, f)
        out = spectra[mean]

        # Three ring nodes alike, each with its own devices
        out["ring thermal"] = 3 * noise.timing_to_phase(f, frequency, ring_timing["white"], 0.0) \
            * transfer["vco"]
        out["ring flicker"] = 3 * noise.timing_to_phase(f, frequency, 0.0, ring_timing["flicker"]) \
            * transfer["vco"]

        out.update(group_densities(referred, f, f_points, transfer["vctrl"]))

        for name, density in noise.resistor_vctrl_density(this, f).items():
            out[name] = density * transfer["vctrl"]

        # UP on for the duty, off for the rest of the cycle
        out.update(group_densities(pump_parts, f, f_points, transfer["pump"]))

        out["reference"] = floor_density(f, REFERENCE_FLOOR_DBC) * transfer["reference"]
        out["detector and mmd"] = floor_density(f, DETECTOR_FLOOR_DBC) * transfer["reference"]

    # Modulator quantisation from the reference's own sequence at 20.05
    python_start = resource.getrusage(resource.RUSAGE_SELF)
    sequence, exact = noise.modulator_sequence(MEAN_FRACTIONAL, SEQUENCE_EDGES)
    phase = noise.divider_phase(sequence, exact)
    f_sequence, psd = noise.sequence_psd(phase, FREF)
    # The lowest bins hold the window's leakage, so the formula stands in below them
    keep = f_sequence >= 4 * f_sequence[1]
    quantisation = np.where(f < f_sequence[keep][0], noise.quantisation_psd_formula(f, FREF),
                            np.interp(f, f_sequence[keep], psd[keep], right=0.0))
    fractional = loop.with_n(MEAN_FRACTIONAL)

    def divider_transfer(x):
        return noise.transfers(fractional, x)["reference"] / MEAN_FRACTIONAL ** 2

    closed = divider_transfer(f)
    spectra[MEAN_FRACTIONAL]["quantisation"] = quantisation * closed
    formula = noise.quantisation_psd_formula(f, FREF) * closed
    spur_f, spur, spur_excess = noise.largest_line(
        phase, FREF, noise.F_LOW, FREF / 2,
        weight=divider_transfer)

    def jitter_ps(density):
        return noise.jitter_seconds(f, density) * 1e12

    # The same quantisation through the edge-by-edge model, as a check of the linear loop
    edge_check = None
    if blocks is not None:
        f_edge, edge_psd, edge_divider = noise.edge_model_quantisation(
            blocks, band, code, MEAN_FRACTIONAL, EDGE_CYCLES, segment=EDGE_SEGMENT)
        f_linear, linear_psd = noise.sequence_psd(edge_divider, FREF, EDGE_SEGMENT)
        keep = f_edge > 0
        linear_psd = linear_psd[keep] * divider_transfer(f_edge[keep])
        edge_check = (noise.jitter_seconds(f_edge[keep], edge_psd[keep]) * 1e12,
                      noise.jitter_seconds(f_edge[keep], linear_psd) * 1e12,
                      jitter_ps(spectra[MEAN_FRACTIONAL]["quantisation"]))

        # The edge model carries the measured curves' bends, so its spectrum is the figure
        first = f_edge[keep][0]
        spectra[MEAN_FRACTIONAL]["quantisation"] = np.where(
            f < first, spectra[MEAN_FRACTIONAL]["quantisation"],
            np.interp(f, f_edge[keep], edge_psd[keep], right=0.0))

    by_source = {name: (jitter_ps(spectra[N_INTEGER].get(name, 0 * f)),
                        jitter_ps(spectra[MEAN_FRACTIONAL][name]))
                 for name in spectra[MEAN_FRACTIONAL]}
    total = {mean: sum(spectra[mean].values()) for mean in spectra}
    jitter_int, corrector = noise.with_corrector(jitter_ps(total[N_INTEGER]))
    jitter_frac, _ = noise.with_corrector(jitter_ps(total[MEAN_FRACTIONAL]))
    by_source["duty corrector, trim frozen"] = (corrector, corrector)
    python_end = resource.getrusage(resource.RUSAGE_SELF)
    kit.charge("modulator and edge model (Python)", python_end.ru_utime - python_start.ru_utime
               + python_end.ru_stime - python_start.ru_stime)
    kind = ("measured blocks, quantisation through the edge-by-edge model" if blocks is not None
            else "the plan's filter values")
    result = {
        "run": (f"noise budget at {kit.corner}, {views_label(netlist_views(netlist_text))}, loop from {kind}; "
                "estimates from simulated "
                "sensitivities and device noise, not from a noisy transient"),
        "resistors": resistors,
        "jitter_int_ps": jitter_int,
        "jitter_frac_ps": jitter_frac,
        "frac_spur_dbc": spur,
        "frac_spur_hz": spur_f,
        "frac_spur_excess_db": spur_excess,
        "by_source": by_source,
        "quantisation_formula_ps": jitter_ps(formula),
        "quantisation_edge_model_ps": edge_check,
        "f": f,
        "spectra": spectra,
        "lock": {"band": band, "vctrl": lock_vctrl, "frequency": frequency, "kvco": kvco},
        "pump": {"code": pump_code, "icp": icp, "offset": offset, "duty": duty},
        "loop": loop,
        "ugf": ugf,
        "phase_margin": margin,
        "sensitivity": {"phases": kicks["kick_phases"], "values": kicks["sensitivity"],
                        "fit_rms_residual": float(np.sqrt(np.mean(residual ** 2))),
                        "mean": float(coefficients[0])},
        "ring_timing": ring_timing,
        "notes": notes,
        "cpu": dict(kit.cpu),
    }
    (workdir / "budget.json").write_text(budget_json(result))
    return result


def budget_json(result):
    """The budget's figures and spectra as JSON, for the plot."""
    spectra = {str(mean): {name: list(map(float, values)) for name, values in by_name.items()}
               for mean, by_name in result["spectra"].items()}
    return json.dumps({
        "run": result["run"],
        "f": list(map(float, result["f"])),
        "spectra": spectra,
        "by_source": result["by_source"],
        "jitter_int_ps": result["jitter_int_ps"],
        "jitter_frac_ps": result["jitter_frac_ps"],
        "frac_spur_dbc": result["frac_spur_dbc"],
    }, indent=1)


def report(result):
    lines = [f"run: {result['run']}"]
    lock, pump = result["lock"], result["pump"]
    lines.append(f"lock point: band {lock['band']}, VCTRL {lock['vctrl']:.4f} V, "
                 f"{lock['frequency'] / 1e9:.4f} GHz, Kvco {lock['kvco'] / 1e9:.3f} GHz/V")
    lines.append(f"pump: code {pump['code']}, Icp {pump['icp'] * 1e6:.2f} uA, offset "
                 f"{pump['offset'] * 1e6:.2f} uA, UP duty {pump['duty']:.3f}")
    lines.append(f"loop: UGF {result['ugf'] / 1e6:.3f} MHz, phase margin {result['phase_margin']:.1f} deg")
    sensitivity = result["sensitivity"]
    lines.append(f"ring sensitivity: {len(sensitivity['values'])} kicks of {KICK_CHARGE * 1e15:.1f} fC, "
                 f"peak {np.max(np.abs(sensitivity['values'])):.0f} s/C, mean {sensitivity['mean']:.0f} s/C, "
                 f"fit residual {sensitivity['fit_rms_residual']:.0f} s/C rms")
    for note in result["notes"]:
        lines.append(f"note: {note}")
    lines.append(f"{'source':22s} {'N = 20 (ps)':>12s} {'N = 20.05 (ps)':>15s}")
    for name, (integer, fractional) in result["by_source"].items():
        lines.append(f"{name:22s} {integer:12.2f} {fractional:15.2f}")
    lines.append(f"quantisation by the NTF formula: {result['quantisation_formula_ps']:.2f} ps")
    if result["quantisation_edge_model_ps"] is not None:
        edge, linear, long_linear = result["quantisation_edge_model_ps"]
        lines.append(f"quantisation through the edge-by-edge model over {EDGE_CYCLES} cycles: {edge:.2f} ps "
                     f"(linear loop on the same ratios: {linear:.2f} ps, on {SEQUENCE_EDGES}: "
                     f"{long_linear:.2f} ps); the budget takes the edge model's")
    else:
        lines.append("quantisation: linear loop on the modulator reference's sequence (no blocks given)")
    lines.append(f"largest bin of the 20.05 phase at {result['frac_spur_hz'] / 1e6:.3f} MHz, "
                 f"{result['frac_spur_excess_db']:.1f} dB over its neighbours' median "
                 f"(bin {FREF / SEQUENCE_EDGES:.1f} Hz); frac_spur_dbc is this bin, an upper bound")
    for name, check in result["resistors"].items():
        lines.append(f"resistor {name} ({check['block']}): {check['resistance']:.0f} ohm, .noise "
                     f"{np.sqrt(check['simulated']) * 1e9:.3g} nV/rtHz against 4kTR "
                     f"{np.sqrt(check['expected']) * 1e9:.3g}")
        if check["silent"]:
            lines[-1] += " (silent; 4kTR added by hand)"
    for step, seconds in result["cpu"].items():
        lines.append(f"cpu {step}: {seconds:.1f} s")
    lines.append(f"jitter_int_ps = {result['jitter_int_ps']:.3f}")
    lines.append(f"jitter_frac_ps = {result['jitter_frac_ps']:.3f}")
    lines.append(f"frac_spur_dbc = {result['frac_spur_dbc']:.2f}")
    return "\n".join(lines)


def run_noise_check(kit, workdir):
    workdir = workdir / "noise_check"
    workdir.mkdir(parents=True, exist_ok=True)
    band, guess = SEARCH_GUESS.get(kit.corner, SEARCH_GUESS["tt"])
    vctrl, frequency, _, _, coefficients = ring_at_lock(kit, workdir, band, guess)
    print(f"run: check of the ring's sensitivity with seeded white noise at {kit.corner}, schematic, band {band}, "
          f"VCTRL {vctrl:.4f} V; a method check, not a jitter figure")
    for density in (NOISE_CHECK_DENSITY,):
        ratio, measured, predicted, count = noise_check(kit, workdir, band, vctrl, frequency, coefficients, density)
        print(f"injected {density:.1e} A^2/Hz: timing wander {measured:.4e} s^2/s measured over {count} "
              f"cycles, {predicted:.4e} predicted, ratio {ratio:.3f}")
    for step, seconds in kit.cpu.items():
        print(f"cpu {step}: {seconds:.1f} s")
    return 0


def main():
    kit = Kit.from_environment()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    blocks = None
    try:
        from benches.characterise import characterise
    except ImportError:
        characterise = None
    if "--noise-check" in sys.argv:
        return run_noise_check(kit, workdir)
    if characterise is not None and "--plan-loop" not in sys.argv:
        blocks = characterise(workdir, kit.corner, kit.vdd, kit.header, kit.netlist, workers=1)
    try:
        result = noise_budget(blocks, workdir, kit=kit)
    except (BenchError, noise.NoiseError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
