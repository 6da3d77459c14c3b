#!/usr/bin/env python3
"""Closed-loop bench: the fraction-tick loop at one corner, in the two-run form."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.kit import KitError, print_views, run_deck, standard_cells, use_merged_netlist  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.lock import lock_report  # noqa: E402
from measure.loop_runs import (commanded_ratios, detector_idle, lock_start,  # noqa: E402
                               period_errors, periodic_change, state_after, up_only_widths)
from measure.phase import indexed_phase_errors, phase_errors, step_response  # noqa: E402
from measure.power import average_power, window_mean  # noqa: E402
from measure.ring import divider_delay, fit_curve, monotonic_in, oscillator_point  # noqa: E402
from measure.waveform import WaveformError, load_waveform  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
N_INTEGER = 20
FRAC_WORD = 52429
MEAN_RATIO = N_INTEGER + FRAC_WORD / 2**20

TRANSISTOR_STEP = 20e-12
# At trtol 7 a 200 ps step left the kit inverters after the behavioural divider ringing,
# and a second DIV edge set DN for a whole period (tt). 100 ps also keeps the trap rule's
# phase error of the divider's quadrature oscillator under 0.01% of frequency.
BEHAVIOURAL_STEP = 100e-12
# parallel ngspice runs of the bench, one thread each
WORKERS = int(os.environ.get("LOOP_WORKERS", "2"))

# Settling run: settle at N = 20, REF a quarter cycle later, settle, then 20.05
REF_START = TREF / 4
CLEAR_PULSE = 0.5e-9
CLEAR_END = 3.1e-9
LAG_GUESS = 5e-9
STEP_TIME = 1.0e-6
STEP_SIZE = TREF / 4
# Against the lag before the step the slow corner's error was still 0.25 to 0.33 ns out
# after 100 cycles, R1 C1 (0.9 us) being the loop's slowest mode, so the record after the
# step runs 130 cycles.
FRAC_TIME = 3.6e-6
END_TIME = 5.6e-6
LOCK_WINDOW = 1.0e-6
SETTLE_BAND = 0.25e-9

# Short runs on transistors, REF slaved to DIV until the loop closes. With the ratio
# inputs at the integer word in the operating point, the mmd's first whole period is N.
FIRST_SLAVED = 1
SLAVED_EDGES = 3
OPERATING_RATIO = N_INTEGER
# ten reference cycles on transistors after the loop closes
SHORT_CYCLES = 10
START_PHASE = 1e-9
SHORT_TAIL = 1e-9
SHORT_LIMIT = 400e-9
LAG_OFFSET = 1.0e-9
FIRST_LAG_LIMIT = 0.2e-9
START_LIMIT = 0.002
REF_PERIOD_LIMIT = 5e-12
# The power row is judged at tt alone, and only its run carries the duty corrector.
POWER_RUN = "lagging"
POWER_CORNERS = ("tt",)

# Ring characterisation around the lock point
RING_SPAN = 0.10
RING_POINTS = 5
RING_SETTLE = 12e-9
RING_STEP_SETTLE = 6e-9
RING_WINDOW = 12e-9
VCTRL_STEP_TIME = 100e-12
FOLLOWER_DROP = 0.45
DIVIDER_PERIODS = (1.0e-9, 0.9e-9)
# Both runs give their second DIV edge by 40 ns (fast).
DIVIDER_RUN = 42e-9
# CPU per simulated ns of a transistor run against the characterisation's ring deck, as
# measured at tt (ring deck 1.66 s/ns, leading run 1.47, lagging run with the corrector
# 1.93); only the progress line uses them.
WHOLE_LOOP_COST = 0.9
CORRECTOR_COST = 1.3

# Presets as calibration leaves them at N = 20 (1.0 GHz): band and a VCTRL guess. The
# pump code follows N / Kvco from this corner's ring, 26 units at 2.5 GHz/V and N = 20.
PRESETS = {
    "tt": {"band": 3, "vctrl": 1.37},
    "slow": {"band": 0, "vctrl": 1.32},
    "fast": {"band": 11, "vctrl": 1.46},
}
CODE_AT_REFERENCE = 26
KVCO_REFERENCE = 2.5e9
LEGACY_CODE = 20
STATIC_INPUTS = {"OFFSET_EN": 1, "BIAS_EN": 1, "EN": 1, "CAL_EN": 0, "CMP_CLK": 0}
TRIM_MID = 64

DRIVER = "sky130_fd_sc_hd__buf_2"
INVERTER = "sky130_fd_sc_hd__inv_2"
# The slave latch of the kit's dfrbp_1: Q follows the first node and inverts the second.
DETECTOR_FLOP = "sky130_fd_sc_hd__dfrbp_1"
FLOP_STORAGE = ("a_1108_47#", "a_1283_21#")
# Master and slave of the kit's dfxtp_1 and dfxbp_1, each node with the sense in which it
# follows Q; the second cell's extra node drives Q_N.
RATIO_FLOPS = {
    "sky130_fd_sc_hd__dfxtp_1": (("a_891_413#", 1), ("a_1059_315#", 0), ("a_634_159#", 1),
                                 ("a_466_413#", 0)),
    "sky130_fd_sc_hd__dfxbp_1": (("a_891_413#", 1), ("a_1059_315#", 0), ("a_634_159#", 1),
                                 ("a_466_413#", 0), ("a_1490_369#", 1)),
}
BRIDGE_DELAY = "1e-12"
COSIM_DELAY = 10e-12
DAC_RISE = 50e-12

STARTED = time.monotonic()


class BenchError(RuntimeError):
    """The bench could not produce a figure."""


def progress(message):
    minutes = (time.monotonic() - STARTED) / 60
    print(f"[{minutes:5.1f} min] {message}", flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


# Netlist reading and derived subcircuits

class Subckt:
    def __init__(self, name, ports, lines):
        self.name, self.ports, self.lines = name, ports, lines

    def text(self, name=None, ports=None, lines=None):
        ports = self.ports if ports is None else ports
        body = self.lines if lines is None else lines
        return "\n".join([f".subckt {name or self.name} {' '.join(ports)}", *body,
                          f".ends {name or self.name}", ""])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(*texts):
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = Subckt(words[1], words[2:], [])
            elif words[0].lower() == ".ends":
                if current is not None:
                    found[current.name.lower()] = current
                current = None
            elif current is not None:
                current.lines.append(line)
    return found


def element(line):
    """Nodes and model of one element line; (nodes, model) with model None for primitives."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        params = [k for k, word in enumerate(words) if "=" in word]
        end = params[0] if params else len(words)
        return words[1:end - 1], words[end - 1]
    count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4,
             "q": 3, "m": 4}.get(kind)
    if count is None:
        raise BenchError(f"element kind not handled in a derived netlist: {line}")
    return words[1:1 + count], None


def renamed(line, mapping):
    words = line.split()
    nodes, _ = element(line)
    for k in range(len(nodes)):
        words[1 + k] = mapping.get(nodes[k], nodes[k])
    return " ".join(words)


def instances(subckt, model):
    return [line for line in subckt.lines if element(line)[1] and element(line)[1].lower() == model]


def one_instance(subckt, model):
    found = instances(subckt, model)
    if len(found) != 1:
        raise BenchError(f"{subckt.name} holds {len(found)} instances of {model}, not one")
    return found[0]


def port(subckt, name):
    for candidate in subckt.ports:
        if candidate.lower() == name.lower():
            return candidate
    raise BenchError(f"{subckt.name} has no port {name}")


def net_of(parent, model, subckt, port_name):
    """Net in parent that an instance of model ties to its port port_name."""
    nodes, _ = element(one_instance(parent, model))
    return nodes[subckt.ports.index(port(subckt, port_name))]


def tie_floating(lines, ground):
    """A 1 Gohm path to ground for every net left with no DC path of its own."""
    connections = {}
    for line in lines:
        nodes, _ = element(line)
        for node in nodes:
            connections.setdefault(node, set()).add(line.split()[0][0].lower())
    loose = [node for node, kinds in connections.items()
             if node not in (ground, "0") and kinds <= {"c"}]
    return [f"Rtie_{node} {node} {ground} 1G" for node in sorted(loose)]


def ring_split(subckts):
    """ring_core's devices on the ring side (inverters, band nodes, output buffer) and the rest.

    The ring side grows from the ring_core ports that vco shares with band_bank
    and from CKV, through every device, but never across another port of ring_core
    and never through an ideal capacitor. Only extraction writes those, as wire
    capacitance between any two nets.
    """
    vco, ring = subckts["vco"], subckts["ring_core"]
    ring_nets, _ = element(one_instance(vco, "ring_core"))
    bank_nets, _ = element(one_instance(vco, "band_bank"))
    vco_ports = {name.lower() for name in vco.ports}
    seeds = {ring.ports[k] for k, net in enumerate(ring_nets)
             if (net in bank_nets and net.lower() not in vco_ports) or net.lower() == "ckv"}
    rails = set(ring.ports) - seeds
    side = set(seeds)
    changed = True
    while changed:
        changed = False
        for line in ring.lines:
            nodes, _ = element(line)
            if line[0].lower() != "c" and side & set(nodes):
                grown = {node for node in nodes if node not in rails and node != "0"} - side
                if grown:
                    side |= grown
                    changed = True
    ring_lines = [line for line in ring.lines if side & set(element(line)[0])]
    supply_lines = [line for line in ring.lines if line not in ring_lines]

    # A wire capacitor from the ring to a net of the supply side would join the two
    # halves of the cut. It stays with the ring, its far end on VSS, because every
    # supply-side net is decoupled far beyond a wire's few fF.
    ground = port(ring, "VSS")
    far = {node for line in ring_lines for node in element(line)[0]} - side - rails - {"0"}
    ring_lines = [renamed(line, {node: ground for node in far}) for line in ring_lines]
    vring = port(ring, "VRING")
    if not any(vring in element(line)[0] for line in supply_lines):
        raise BenchError("no device of ring_core feeds VRING outside the ring")
    return seeds, supply_lines, ring_lines


def polynomial(coefficients, variable):
    return " + ".join(f"({c:.10e})*pwr({variable},{k})" for k, c in enumerate(coefficients))


def derived_vco(subckts, ring_model, name, extra_ports=(), bank=True, extra_nets=None):
    vco = subckts["vco"]
    lines = []
    for line in vco.lines:
        model = element(line)[1]
        if model and model.lower() == "ring_core":
            for ring_line in ring_model(line):
                lines.append(ring_line)
        elif model and model.lower() == "band_bank" and not bank:
            continue
        else:
            lines.append(line)
    return vco.text(name, vco.ports + list(extra_ports), lines)


def derived_pll(subckts, name, vco_name, drop, extra_ports=()):
    pll = subckts["pll_core"]
    ground = port(pll, "VSS")
    lines = []
    for line in pll.lines:
        model = element(line)[1]
        if model and model.lower() in drop:
            continue
        if model and model.lower() == "vco":
            words = line.split()
            nodes, _ = element(line)
            lines.append(" ".join([words[0], *nodes, *extra_ports, vco_name]))
        else:
            lines.append(line)
    lines += tie_floating(lines, ground)
    used = {node for line in lines for node in element(line)[0]}
    lines += [f"Rtie_{name_}_port {name_} {ground} 1G" for name_ in pll.ports
              if name_ not in used]
    return pll.text(name, pll.ports + list(extra_ports), lines)


def settling_subckts(subckts, frequency_fit, current_fit):
    """pll_core with the ring behavioural: its current drawn from VRING and its frequency
    (GHz) on the CKV net, the follower, pedestal and decap on transistors; the mmd,
    div2, buffer and corrector left out, the divider being modelled in the deck."""
    ring = subckts["ring_core"]
    seeds, supply_lines, _ = ring_split(subckts)
    vring, ground = port(ring, "VRING"), port(ring, "VSS")
    ckv = [name for name in ring.ports if name.lower() == "ckv"][0]
    behavioural = [
        *supply_lines,
        f"Bring_load {vring} {ground} I = max({polynomial(current_fit, f'v({vring})')}, 0)",
        f"Bring_frequency {ckv} {ground} V = max({polynomial(frequency_fit, f'v({vring})')}, 0.05)",
        *[f"Rtie_{node} {node} {ground} 1G" for node in sorted(seeds) if node != ckv],
    ]
    ring_text = ring.text("ring_behavioural", lines=behavioural)

    def swap(line):
        words = line.split()
        nodes, _ = element(line)
        return [" ".join([words[0], *nodes, "ring_behavioural"])]

    vco_text = derived_vco(subckts, swap, "vco_behavioural", bank=False)
    pll_text = derived_pll(subckts, "pll_behavioural", "vco_behavioural",
                           {"mmd", "div2", "clock_buffer", "duty_corrector"})
    return ring_text + vco_text + pll_text


def characterisation_subckts(subckts):
    """pll_core with ring_core cut at VRING into its supply and its ring, each side on a
    port of its own so the deck can measure the ring's current; the corrector left out."""
    ring = subckts["ring_core"]
    _, supply_lines, ring_lines = ring_split(subckts)
    vring = port(ring, "VRING")
    index = ring.ports.index(vring)
    text = ring.text("ring_supply", lines=supply_lines + tie_floating(supply_lines, port(ring, "VSS")))
    text += ring.text("ring_alone", lines=ring_lines)

    def split(line):
        words = line.split()
        nodes, _ = element(line)
        feed, load = list(nodes), list(nodes)
        feed[index], load[index] = "RING_FEED", "RING_LOAD"
        return [" ".join([words[0] + "_supply", *feed, "ring_supply"]),
                " ".join([words[0] + "_alone", *load, "ring_alone"])]

    text += derived_vco(subckts, split, "vco_split", extra_ports=("RING_FEED", "RING_LOAD"))
    text += derived_pll(subckts, "pll_split", "vco_split", {"duty_corrector"},
                        extra_ports=("RING_FEED", "RING_LOAD"))
    return text


# Port connections of pll_core and its variants

def control_nets(ports, preset, vdd):
    """Net of every pll_core port: signals by name, static inputs tied to a rail."""
    nets = {}
    code_width = sum(1 for name in ports if re.fullmatch(r"CODE\d+", name, re.I))
    code = preset.get("code", 0)
    if code >= 2**code_width:
        raise BenchError(f"pump code {code} does not fit {code_width} bits")
    fixed = dict(STATIC_INPUTS)
    fixed.update(preset.get("inputs", {}))
    signals = {"REF": "ref", "DIV": "div", "VCTRL": "vctrl", "CKV": "ckv", "CLK_OUT": "clk_out",
               "DUTY_HI": "duty_hi", "VDD": "vdda", "VSS": "0"}
    for name in ports:
        upper = name.upper()
        indexed = re.fullmatch(r"([A-Z_]+?)(\d+)", upper)
        thermometer = re.fullmatch(r"THERM(\d)N", upper)
        if upper in signals:
            nets[name] = signals[upper]
        elif indexed and indexed.group(1) == "N":
            nets[name] = f"n{indexed.group(2)}"
        elif indexed and indexed.group(1) == "CODE":
            nets[name] = "vdda" if (code >> int(indexed.group(2))) & 1 else "0"
        elif indexed and indexed.group(1) == "BAND":
            nets[name] = "vdda" if (preset["band"] >> int(indexed.group(2))) & 1 else "0"
        elif indexed and indexed.group(1) == "FINE":
            nets[name] = "vdda" if (TRIM_MID >> int(indexed.group(2))) & 1 else "0"
        elif thermometer:
            # the trim's coarse line k is low from coarse code k up
            nets[name] = "0" if TRIM_MID >> 4 >= int(thermometer.group(1)) else "vdda"
        elif indexed and indexed.group(1) == "OFFSET_SCALE":
            nets[name] = "vdda" if (preset.get("offset_scale", 0) >> int(indexed.group(2))) & 1 else "0"
        elif indexed and indexed.group(1) in ("PRECHARGE", "CAL_SEL"):
            nets[name] = "0"
        elif upper in fixed:
            nets[name] = "vdda" if fixed[upper] else "0"
        elif upper in ("RING_FEED", "RING_LOAD"):
            nets[name] = upper.lower()
        else:
            raise BenchError(f"pll_core port {name} has no connection in the loop bench")
    return nets


def pll_instance(subckt_name, ports, nets):
    return f"Xpll {' '.join(nets[name] for name in ports)} {subckt_name}"


def inner_nets(subckts, vdd):
    """Hierarchical names of the detector outputs and filter nodes inside Xpll."""
    pll = subckts["pll_core"]
    names = {}
    for label, model, port_name in (("up", "pfd", "UP"), ("dn", "pfd", "DN"),
                                    ("c1top", "loop_filter", "C1TOP"),
                                    ("pump_out", "loop_filter", "IN")):
        net = net_of(pll, model, subckts[model], port_name)
        names[label] = net.lower() if net in pll.ports else f"xpll.{net.lower()}"
    filter_line = one_instance(pll, "loop_filter")
    filter_cell = subckts["loop_filter"]
    instance = filter_line.split()[0].lower()
    internal = {node for line in filter_cell.lines for node in element(line)[0]}
    internal -= set(filter_cell.ports) | {"0"}
    names["filter_inner"] = sorted(f"xpll.{instance}.{node.lower()}" for node in internal)

    # ring nodes and VRING inside the vco
    vco_instance = one_instance(pll, "vco").split()[0].lower()
    ring = subckts["ring_core"]
    ring_nets, _ = element(one_instance(subckts["vco"], "ring_core"))
    seeds, _, _ = ring_split(subckts)
    names["vring"] = f"xpll.{vco_instance}.{ring_nets[ring.ports.index(port(ring, 'VRING'))].lower()}"

    # the detector's two flip-flops, whose storage nodes the transistor runs preset
    pfd_instance = one_instance(pll, "pfd").split()[0].lower()
    flops = instances(subckts["pfd"], DETECTOR_FLOP)
    if len(flops) != 2:
        raise BenchError(f"pfd holds {len(flops)} instances of {DETECTOR_FLOP}, not two")
    names["detector_flops"] = [f"xpll.{pfd_instance}.{line.split()[0].lower()}" for line in flops]
    mmd_instance = one_instance(pll, "mmd").split()[0].lower()
    names["ratio_flops"] = ratio_flop_states(subckts, f"xpll.{mmd_instance}")
    names["ring_nodes"] = [f"xpll.{vco_instance}.{ring_nets[k].lower()}"
                           for k, name in enumerate(ring.ports)
                           if name in seeds and name.lower() != "ckv"]
    return names


def ratio_flop_states(subckts, prefix, ratio=N_INTEGER):
    """Storage node levels (0 or 1) of the mmd's flip-flops that hold the ratio, as they
    stand after the word ratio has been retimed: those fed from an N port, and those
    fed from one of them."""
    mmd = subckts["mmd"]
    value = {port(mmd, f"N{k}"): (ratio >> k) & 1 for k in range(5)}
    flops = [line for line in mmd.lines if (element(line)[1] or "").lower() in RATIO_FLOPS]
    states = {}
    changed = True
    while changed:
        changed = False
        for line in flops:
            nodes, model = element(line)
            name = line.split()[0].lower()
            if name in states or nodes[1] not in value:
                continue
            level = value[nodes[1]]
            value[nodes[6]] = level
            states[name] = [(f"{prefix}.{name}.{node}", level if sense else 1 - level)
                            for node, sense in RATIO_FLOPS[model.lower()]]
            changed = True
    ratio_ports = [port(mmd, f"N{k}") for k in range(5)]
    if sum(1 for line in flops if element(line)[0][1] in ratio_ports) != 5:
        raise BenchError("the mmd does not retime its five ratio bits in kit flip-flops")
    return [pair for name in sorted(states) for pair in states[name]]


# Running ngspice

def write_deck(path, lines, netlist, levels=()):
    """Write a deck with the kit cells that it and its levels use beyond the netlist's."""
    text = "\n".join(lines)
    used = [text] + [Path(level).read_text() for level in levels]
    extra = standard_cells(used, Path(netlist).read_text())
    cells = path.with_name(path.stem + "_kit_cells.spice")
    cells.write_text(extra)
    text = text.replace(f".include {netlist}", f".include {netlist}\n.include {cells}", 1)
    path.write_text(text)
    return path


def run_ngspice(path):
    """Run one deck in its folder; return the CPU seconds (user + sys) it took."""
    returncode, text, cpu = run_deck(path)
    # A missing or stale co-simulation image is only a warning in ngspice. Icarus reports
    # a time reversal when ngspice rejects a step after a delayed event; the REF periods
    # are checked instead. A deck that stops on a condition says so.
    errors = [line for line in text.splitlines() if "Error" in line
              and not re.search(r"time reversal .* in Icarus Shim VPI", line)]
    stopped = "condition met: stop" in text
    failed = (errors or "mismatched XSPICE/co-simulator" in text
              or ("simulation interrupted" in text.lower() and not stopped)
              or "doAnalyses: TRAN" in text)
    if returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {path.name} (rc {returncode}):\n{tail}")
    return cpu


def run_parallel(paths):
    """Run decks WORKERS at a time, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(run_ngspice, paths))


def control_block(probes, stop, workdir, name, step, stop_when=None, linear=True, xspice=False,
                  klu=False):
    """Transient and data file. A run that stops on a condition keeps ngspice's own time
    points, because linearize would fill the span after the stop up to the transient's end."""
    probes = " ".join(probes)
    return [
        ".control",
        "set num_threads=1",
        # An XSPICE device makes ngspice drop trtol to 1 for the whole circuit. At the steps
        # used here trtol 7 moves no figure beyond its resolution (tt) and saves about 40%
        # in the transistor runs.
        *(["set xtrtol=7"] if xspice else []),
        "option method=trap",
        *(["option klu"] if klu else []),
        f"save {probes}",
        *([f"stop when {stop_when}"] if stop_when else []),
        f"tran {TRANSISTOR_STEP:.3e} {stop:.6e} 0 {step:.3e}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *([f"linearize {probes}"] if linear else []),
        f"wrdata {name}.txt {probes}",
        ".endc",
        ".end",
        "",
    ]


def compile_module(workdir, top, name, parameters=None):
    sources = ["logic/modulator.sv", "benches/loop_modulator.sv",
               "benches/loop_divider_model.sv", "benches/loop_reference.sv"]
    options = [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    image = workdir / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, *options, "-o", str(image),
                    *(str(ROOT / source) for source in sources)], check=True)
    return image.name


# Characterisation: the ring around the lock point and the mmd's delay

def ring_state(inner, vring):
    """Ring nodes alternately low and at VRING, a state that oscillates at once."""
    return [f"v({node})={level:.4f}" for node, level in
            zip(inner["ring_nodes"], [0.0, vring, 0.0] * len(inner["ring_nodes"]))]


def ring_segments(points):
    """Start, measuring start and end of each VCTRL level of the ring sweep."""
    segments = []
    start = 0.0
    for k in range(len(points)):
        settle = RING_SETTLE if k == 0 else RING_STEP_SETTLE
        segments.append((start, start + settle, start + settle + RING_WINDOW))
        start += settle + RING_WINDOW
    return segments


def ring_deck(context, preset, points):
    """pll_core with the ring cut at VRING, VCTRL forced through each point in turn."""
    corner, vdd, header, netlist, workdir, subckts, text = context
    inner = inner_nets(subckts, vdd)
    vring = points[0] - FOLLOWER_DROP
    ports = subckts["pll_core"].ports + ["RING_FEED", "RING_LOAD"]
    nets = control_nets(ports, preset, vdd)
    nets.update({name: "0" for name in ports if name.upper() == "REF"})
    ratio = bits(N_INTEGER, 5)
    segments = ring_segments(points)
    levels = [f"0 {points[0]:.5f}"]
    for (start, _, _), before, after in zip(segments[1:], points, points[1:]):
        levels += [f"{start:.12e} {before:.5f}", f"{start + VCTRL_STEP_TIME:.12e} {after:.5f}"]
    lines = [
        f"* ring sweep at {corner}, VCTRL {', '.join(f'{point:.4f}' for point in points)} V, "
        "pll_core with the ring cut at VRING",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/mmd.spice",
        text,
        f"Vdda vdda 0 {vdd}",
        *[f"Vn{4 - k} n{4 - k} 0 {vdd * bit}" for k, bit in enumerate(ratio)],
        # A stiff source: through R4 the follower's gate charge would take over
        # 100 ns to settle after the ring starts, and the point would read low.
        f"Vforce vctrl 0 PWL({' '.join(levels)})",
        "Vring_meter ring_feed ring_load 0",
        # From its own operating point (every node at its trip point) the ring runs near
        # 0.7% slow for over 40 ns, so it starts, as in the transistor runs, from a state
        # that oscillates at once.
        ".ic " + " ".join([f"v(ring_feed)={vring:.4f}", f"v(ring_load)={vring:.4f}",
                           *ring_state(inner, vring)]),
        pll_instance("pll_split", ports, nets),
        *control_block(["v(ckv)", "v(ring_feed)", "i(vring_meter)", "v(div)"], segments[-1][2],
                       workdir, "ring", TRANSISTOR_STEP),
    ]
    return write_deck(workdir / "ring.cir", lines, netlist, [ROOT / "circuits/mmd.spice"])


def divider_deck(context):
    """The mmd alone at both clock periods, one copy a period, in one deck."""
    corner, vdd, header, netlist, workdir, subckts, text = context
    mmd = subckts["mmd"]
    lines = [
        f"* mmd clock-to-DIV delay at {corner}, clock periods "
        f"{' and '.join(f'{period * 1e9:.2f}' for period in DIVIDER_PERIODS)} ns",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/mmd.spice",
        f"Vdda vdda 0 {vdd}",
        f"Vdrv vdrv 0 {vdd}",
        *[f"Vn{4 - k} n{4 - k} 0 {vdd * bit}" for k, bit in enumerate(bits(N_INTEGER, 5))],
    ]
    probes = []
    for index, period in enumerate(DIVIDER_PERIODS):
        nets = {"CKV": f"ckv_{index}", "DIV": f"div_{index}", "VDD": "vdda", "VSS": "0"}
        for k in range(5):
            nets[f"N{k}"] = f"n{k}"
        points = ["0 0"]
        edge = 5e-9
        while edge < DIVIDER_RUN:
            points += [f"{edge:.12e} 0", f"{edge + 40e-12:.12e} {vdd}",
                       f"{edge + period / 2:.12e} {vdd}", f"{edge + period / 2 + 40e-12:.12e} 0"]
            edge += period
        lines += [
            f"Vclock_{index} clock_src_{index} 0 PWL(" + " ".join(points) + ")",
            f"Xclock1_{index} clock_src_{index} 0 0 vdrv vdrv clock_b_{index} sky130_fd_sc_hd__inv_2",
            f"Xclock2_{index} clock_b_{index} 0 0 vdrv vdrv ckv_{index} sky130_fd_sc_hd__inv_4",
            f"Xmmd_{index} {' '.join(nets[name.upper()] for name in mmd.ports)} mmd",
            f"Cdiv_{index} div_{index} 0 20f",
        ]
        probes += [f"v(ckv_{index})", f"v(div_{index})"]
    lines += control_block(probes, DIVIDER_RUN, workdir, "divider", TRANSISTOR_STEP)
    return write_deck(workdir / "divider.cir", lines, netlist, [ROOT / "circuits/mmd.spice"])


def characterise(context, vdd, preset):
    """Ring frequency and current against VRING over the lock region, VRING against
    VCTRL, and the mmd's clock-to-DIV delay."""
    workdir = context[4]
    points = preset["vctrl"] + np.linspace(-RING_SPAN, RING_SPAN, RING_POINTS)
    paths = [ring_deck(context, preset, points), divider_deck(context)]
    progress(f"characterisation: {RING_POINTS} ring points in one sweep and the divider run, "
             f"{WORKERS} at a time")
    cpu = run_parallel(paths)

    rows = []
    t, ckv, supply, current, div = load_waveform(
        workdir / "ring.txt", ["v(ckv)", "v(ring_feed)", "i(vring_meter)", "v(div)"])
    ring_span = float(t[-1] - t[0])
    rises = crossings(t, ckv, vdd / 2, rising=True)
    for point, (_, start, end) in zip(points, ring_segments(points)):
        try:
            found = oscillator_point(t, rises[rises <= end], supply, current, start)
        except WaveformError:
            inside = (t >= start) & (t <= end)
            raise BenchError(f"CKV gives no clock at VCTRL {point:.3f} V: it swings from "
                             f"{ckv[inside].min():.3f} to {ckv[inside].max():.3f} V") from None
        rows.append((point, found.frequency, found.supply, found.current))
        print(f"ring point {point:.3f} V: {found.frequency / 1e9:.4f} GHz, VRING "
              f"{found.supply:.4f} V, ring current {found.current * 1e3:.3f} mA")
    div_rises = crossings(t, div, vdd / 2, rising=True)
    vctrl, frequency, vring, current = np.array(rows).T

    frequency_fit = fit_curve(vring, frequency / 1e9, 2)
    current_fit = fit_curve(vring, current, 2)
    follower_fit = fit_curve(vctrl, vring, 2)
    if not monotonic_in(frequency_fit) or not monotonic_in(follower_fit):
        raise BenchError("the ring's fit turns over inside the lock region")
    if frequency_fit.worst_residual > 0.002 * frequency.mean() / 1e9:
        raise BenchError(f"the ring's fit leaves {frequency_fit.worst_residual * 1e3:.2f} MHz")

    edges = []
    for k in range(len(DIVIDER_PERIODS)):
        t, clock, div = load_waveform(workdir / "divider.txt", [f"v(ckv_{k})", f"v(div_{k})"])
        edges += [crossings(t, clock, vdd / 2, rising=True), crossings(t, div, vdd / 2, rising=True)]
    delay = divider_delay(*edges)
    return {
        "vctrl": vctrl, "frequency": frequency, "vring": vring, "current": current,
        "frequency_fit": frequency_fit, "current_fit": current_fit, "follower_fit": follower_fit,
        "divider_delay": delay, "cpu": cpu,
        "first_div": float(div_rises[0]) if div_rises.size else math.nan,
        "ring_cpu_per_ns": float(cpu[0] / (ring_span * 1e9)),
    }


def vctrl_for(ring, frequency_hz):
    """VCTRL at which the fitted ring runs at frequency_hz, inside the characterised span."""
    poly = np.polynomial.polynomial
    candidates = poly.polyroots(np.array(ring["frequency_fit"].coefficients)
                                - [frequency_hz / 1e9, 0, 0])
    vring = [r.real for r in candidates if abs(r.imag) < 1e-9
             and ring["frequency_fit"].low - 0.02 <= r.real <= ring["frequency_fit"].high + 0.02]
    if len(vring) != 1:
        raise BenchError(f"the characterised span does not bracket {frequency_hz / 1e9:.4f} GHz")
    roots = poly.polyroots(np.array(ring["follower_fit"].coefficients) - [vring[0], 0, 0])
    vctrl = [r.real for r in roots if abs(r.imag) < 1e-9
             and ring["follower_fit"].low - 0.05 <= r.real <= ring["follower_fit"].high + 0.05]
    if len(vctrl) != 1:
        raise BenchError("VRING's fit gives no single VCTRL for the lock point")
    return float(vctrl[0]), float(vring[0])


def pump_code(kvco, width):
    """Pump code for this ring's gain at N = 20, as the gain count would set it."""
    if width < 7:
        return LEGACY_CODE
    return int(min(2**width - 1, max(1, round(CODE_AT_REFERENCE * KVCO_REFERENCE / kvco))))


def kvco_at(ring, vctrl):
    poly = np.polynomial.polynomial
    vring = poly.polyval(vctrl, ring["follower_fit"].coefficients)
    df = poly.polyval(vring, poly.polyder(ring["frequency_fit"].coefficients)) * 1e9
    dv = poly.polyval(vctrl, poly.polyder(ring["follower_fit"].coefficients))
    return float(df * dv)


# Settling run: behavioural ring and divider, the rest on transistors

def settling_reference(vdd):
    # The detector's operating point can hold DN set, which would pair each DIV edge with
    # the REF edge after it. One short REF pulse before the first DIV edge clears it, or
    # else merely starts the first UP pulse early.
    points = ["0 0", f"{CLEAR_PULSE:.12e} 0", f"{CLEAR_PULSE + 100e-12:.12e} {vdd}",
              f"{2 * CLEAR_PULSE:.12e} {vdd}", f"{2 * CLEAR_PULSE + 100e-12:.12e} 0"]
    for k in range(int(END_TIME / TREF) + 2):
        rise = REF_START + k * TREF + (STEP_SIZE if REF_START + k * TREF >= STEP_TIME else 0.0)
        points += [f"{rise:.12e} 0", f"{rise + 100e-12:.12e} {vdd}",
                   f"{rise + TREF / 2:.12e} {vdd}", f"{rise + TREF / 2 + 100e-12:.12e} 0"]
    return "Vref ref_src 0 PWL(" + " ".join(points) + ")"


def step_edge():
    """First REF edge moved by the step."""
    k = math.ceil((STEP_TIME - REF_START) / TREF)
    return REF_START + k * TREF + STEP_SIZE


def settling_deck(context, ring, preset, inner, image):
    corner, vdd, header, netlist, workdir, subckts, _ = context
    text = settling_subckts(subckts, ring["frequency_fit"].coefficients,
                            ring["current_fit"].coefficients)
    ports = subckts["pll_core"].ports
    nets = control_nets(ports, preset, vdd)
    angle = 2 * math.pi * ring["divider_delay"] / TREF
    start = angle - 2 * math.pi * (REF_START + LAG_GUESS) / TREF
    vctrl = preset["vctrl"]
    initial = [f"v(vctrl)={vctrl:.5f}", f"v({inner['c1top']})={vctrl:.5f}",
               f"v({inner['pump_out']})={vctrl:.5f}", *(f"v({node})={vctrl:.5f}"
                                                      for node in inner["filter_inner"]),
               f"v(phase_x)={math.cos(start):.6f}", f"v(phase_y)={math.sin(start):.6f}"]
    frac_on = f"PWL(0 0 {FRAC_TIME:.12e} 0 {FRAC_TIME + 100e-12:.12e} {vdd})"
    lines = [
        f"* settling run at {corner}: behavioural ring and divider, the rest of pll_core on "
        "transistors",
        f".include {header}",
        f".include {netlist}",
        text,
        "* supplies: the IP alone on vdda",
        f"Vdda vdda 0 {vdd}",
        f"Vdrv vdrv 0 {vdd}",
        "",
        "* 50 MHz reference through kit inverters, a quarter cycle later from the step on",
        settling_reference(vdd),
        "Xref1 ref_src 0 0 vdrv vdrv ref_b sky130_fd_sc_hd__inv_2",
        "Xref2 ref_b 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_4",
        "",
        "* the IP with a behavioural ring, whose frequency in GHz is the ckv net",
        pll_instance("pll_behavioural", ports, nets),
        "",
        "* modulator and the mmd's retiming in d_cosim, clocked by DIV",
        # Icarus clears only on a falling edge after time zero, so clear_n starts high.
        f"Vclear clear_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 {CLEAR_END - 0.1e-9:.3e} 0 {CLEAR_END:.3e} {vdd})",
        f"Vfrac frac_src 0 {frac_on}",
        "Aadc [div clear_src frac_src] [div_d clear_d frac_d] to_digital",
        "Amod [div_d clear_d frac_d] [n4_d n3_d n2_d n1_d n0_d q4_d q3_d q2_d q1_d q0_d] "
        "divider_model",
        "Adac [n4_d n3_d n2_d n1_d n0_d q4_d q3_d q2_d q1_d q0_d] "
        "[n4 n3 n2 n1 n0 q4 q3 q2 q1 q0] to_analog",
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "t_rise=50p t_fall=50p)",
        f'.model divider_model d_cosim(simulation="ivlng" sim_args=["./{image}"] delay=10p)',
        "",
        "* divider: the phase of f / N as a quadrature oscillator, DIV turned by the mmd's delay",
        "Bratio ratio 0 V = max(8, (" + "+".join(f"{2**k}*v(q{k})" for k in range(5)) + f")/{vdd})",
        "Cphase_x phase_x 0 1p",
        "Cphase_y phase_y 0 1p",
        "Bphase_x 0 phase_x I = 1p*(-6.283185307e9*v(ckv)/v(ratio)*v(phase_y)"
        " + 1e8*(1-v(phase_x)*v(phase_x)-v(phase_y)*v(phase_y))*v(phase_x))",
        "Bphase_y 0 phase_y I = 1p*(6.283185307e9*v(ckv)/v(ratio)*v(phase_x)"
        " + 1e8*(1-v(phase_x)*v(phase_x)-v(phase_y)*v(phase_y))*v(phase_y))",
        f"Bdiv_edge div_edge 0 V = {vdd / 2}*(1+tanh(20*(v(phase_y)*{math.cos(angle):.8f}"
        f" - v(phase_x)*{math.sin(angle):.8f})))",
        "Xdiv1 div_edge 0 0 vdda vdda div_b sky130_fd_sc_hd__inv_2",
        "Xdiv2 div_b 0 0 vdda vdda div sky130_fd_sc_hd__inv_4",
        "",
        "* preset voltages",
        ".ic " + " ".join(initial),
        "",
        *control_block(settling_probes(inner), END_TIME, workdir, "settling", BEHAVIOURAL_STEP,
                       linear=False, xspice=True),
    ]
    return write_deck(workdir / "settling.cir", lines, netlist)


def settling_probes(inner):
    return ["v(ref_src)", "v(ref)", "v(div)", "v(vctrl)", f"v({inner['c1top']})",
            f"v({inner['pump_out']})", f"v({inner['up']})", f"v({inner['dn']})",
            *[f"v(n{k})" for k in range(4, -1, -1)],
            *[f"v({node})" for node in inner["filter_inner"]]]


def analyse_settling(workdir, vdd, inner, ring):
    probes = settling_probes(inner)
    t, ref_src, ref, div, vctrl, c1top, pump_out, up, dn, *rest = load_waveform(
        workdir / "settling.txt", probes)
    ratio_bits, filter_inner = rest[:5], rest[5:]
    fit = ring["follower_fit"]
    visited = vctrl[t > 0.2e-6]
    if visited.min() < fit.low or visited.max() > fit.high:
        raise BenchError(f"VCTRL visits {visited.min():.3f} to {visited.max():.3f} V, outside the "
                         f"ring's fit from {fit.low:.3f} to {fit.high:.3f} V")
    ref_edges = crossings(t, ref, vdd / 2, rising=True)
    div_rises = crossings(t, div, vdd / 2, rising=True)
    div_falls = crossings(t, div, vdd / 2, rising=False)
    ratios = commanded_ratios(t, ratio_bits, div_rises, div_falls, vdd)
    source_edges = crossings(t, ref_src, vdd / 2, rising=True)
    count = min(source_edges.size, ref_edges.size, 20)
    path_delay = float(np.mean(ref_edges[:count] - source_edges[:count]))

    # Settled before the step
    step = step_edge() + path_delay
    before = ref_edges[(ref_edges > STEP_TIME - 0.5e-6) & (ref_edges < step - 1e-9)]
    lags = phase_errors(before, div_rises)
    prestep = float(np.ptp(lags[-10:]))

    # The quarter-cycle step, paired from before it so the index holds through the step.
    # A phase step returns a type-2 loop to the lag it held before, while at the end of
    # the record the tail is still about 0.1 ns out. So the step is judged against the
    # lag before it, from the moved REF edge, as the model's is.
    span = ref_edges[(ref_edges > step - 10 * TREF) & (ref_edges < FRAC_TIME)]
    errors = indexed_phase_errors(span, div_rises)
    moved = span >= step - 1e-9
    if np.count_nonzero(~moved) < 5 or np.count_nonzero(moved) < 50:
        raise BenchError(f"the settling record holds {np.count_nonzero(~moved)} REF edges before "
                         f"the step and {np.count_nonzero(moved)} after it")
    step_lag = float(errors[~moved].mean())
    response = step_response(errors, span - span[moved][0], 0.0, SETTLE_BAND, final=step_lag)
    after = errors[moved] - step_lag
    undershoot = float(-np.min(after * np.sign(response.peak)))

    # Lock at 20.05 over the last microsecond, bounded at REF falling edges
    last = ref_edges[ref_edges < END_TIME - TREF][-1]
    window_end = last + TREF / 2
    window_start = ref_edges[ref_edges >= window_end - LOCK_WINDOW][0] + TREF / 2
    report = lock_report(ref_edges, div_rises, ratios[:-1], MEAN_RATIO, t, vctrl,
                         window_start, window_end)
    widths = up_only_widths(t, up, dn, vdd, FRAC_TIME + 0.5e-6, t[-1])

    # Filter state START_PHASE after the DIV edges of the window, where the transistor
    # runs begin. The pump node swings 5 mV over a period, and a start from its mean
    # would leave the ring about 0.2% slow when the loop closes.
    marks = div_rises[(div_rises >= window_start) & (div_rises < window_end - TREF)]
    start_state = {node: state_after(t, trace, marks, START_PHASE) for node, trace in zip(
        ["vctrl", inner["c1top"], inner["pump_out"], *inner["filter_inner"]],
        [vctrl, c1top, pump_out, *filter_inner])}
    return {
        "path_delay": path_delay, "prestep_spread": prestep, "step": response,
        "step_lag": step_lag, "step_cycles": int(np.count_nonzero(moved)),
        "undershoot": undershoot, "report": report,
        "lag": report.mean_lag,
        "vctrl": window_mean(t, vctrl, window_start, window_end),
        "c1top": window_mean(t, c1top, window_start, window_end),
        "pump_out": window_mean(t, pump_out, window_start, window_end),
        "start_state": start_state,
        "up_only_min": float(widths.min()),
        "window": (window_start, window_end),
    }


# Short runs: the whole loop on transistors, started in lock

def short_probes(inner):
    return ["v(ref)", "v(div)", "v(ckv)", "v(vctrl)", "v(done_a)", f"v({inner['c1top']})",
            f"v({inner['up']})", f"v({inner['dn']})", *[f"v(n{k})" for k in range(4, -1, -1)],
            "i(vdda)"]


def measures_power(corner, name):
    return corner in POWER_CORNERS and name == POWER_RUN


def short_deck(context, name, settled, preset, inner, image, vring, corrector=True):
    corner, vdd, header, netlist, workdir, subckts, _ = context
    ports = subckts["pll_core"].ports
    top = "pll_core" if corrector else "pll_loop"
    # The corrector hangs off the buffer and never reaches the loop, but costs about 30%
    # of a run, so only the run that measures the power carries it.
    derived = [] if corrector else [derived_pll(subckts, top, "vco", {"duty_corrector"})]
    nets = control_nets(ports, preset, vdd)
    # The ring starts from a state that oscillates at once, with VRING at its running
    # value. From the ring's own operating point (every node at its trip point) the
    # start pulls VRING, and through the follower's gate VCTRL, by over 0.1 V.
    ring_nodes = ring_state(inner, vring)
    initial = [*(f"v({node})={level:.6f}" for node, level in settled["start_state"].items()),
               f"v({inner['vring']})={vring:.4f}", *ring_nodes,
               *(f"v({flop}.{FLOP_STORAGE[0]})=0 v({flop}.{FLOP_STORAGE[1]})={vdd}"
                 for flop in inner["detector_flops"]),
               *(f"v({node})={vdd * level}" for node, level in inner["ratio_flops"])]
    levels = [ROOT / f"circuits/{cell}.spice" for cell in ("vco", "mmd", "duty_corrector")]
    lines = [
        f"* {name} run at {corner}: the whole loop on transistors, REF slaved to DIV until "
        "the loop closes",
        f".include {header}",
        f".include {netlist}",
        *[f".include {level}" for level in levels],
        f".include {ROOT}/build/netlist/pll_core.spice",
        "",
        "* supplies: the IP alone on vdda",
        f"Vdda vdda 0 {vdd}",
        f"Vdrv vdrv 0 {vdd}",
        "",
        "* modulator and REF in d_cosim, REF and N through kit cells",
        f"Vclear clear_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 {CLEAR_END - 0.1e-9:.3e} 0 {CLEAR_END:.3e} {vdd})",
        "Aadc [div clear_src] [div_d clear_d] to_digital",
        "Aref [div_d clear_d] [n4_d n3_d n2_d n1_d n0_d ref_d done_d] reference_model",
        "Adac [n4_d n3_d n2_d n1_d n0_d ref_d done_d] [n4_a n3_a n2_a n1_a n0_a ref_src done_a] "
        "to_analog",
        *[f"Xnbuf{k} n{k}_a 0 0 vdrv vdrv n{k} "
          f"{INVERTER if (OPERATING_RATIO >> k) & 1 else DRIVER}" for k in range(5)],
        "Xref1 ref_src 0 0 vdrv vdrv ref_b sky130_fd_sc_hd__inv_2",
        "Xref2 ref_b 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_4",
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        f"t_rise={DAC_RISE:.3e} t_fall={DAC_RISE:.3e})",
        f'.model reference_model d_cosim(simulation="ivlng" sim_args=["./{image}"] '
        f"delay={COSIM_DELAY:.3e})",
        "",
        "* the IP",
        *derived,
        pll_instance(top, ports, nets),
        *(["Cconverter clk_out 0 200f"] if corrector else []),
        "",
        "* operating point of the settled loop",
        ".ic " + " ".join(initial),
        "",
        *control_block(short_probes(inner), SHORT_LIMIT, workdir, name, TRANSISTOR_STEP,
                       f"v(done_a) > {vdd / 2}", linear=False, xspice=True, klu=True),
    ]
    return write_deck(workdir / f"{name}.cir", lines, netlist,
                      levels + [ROOT / "build/netlist/pll_core.spice"])


def analyse_short(workdir, name, vdd, inner, target_lag, tail):
    t, ref, div, ckv, vctrl, done, c1top, up, dn, *rest = load_waveform(
        workdir / f"{name}.txt", short_probes(inner))
    ratio_bits, supply = rest[:5], rest[5]
    ref_rises = crossings(t, ref, vdd / 2, rising=True)
    div_rises = crossings(t, div, vdd / 2, rising=True)
    div_falls = crossings(t, div, vdd / 2, rising=False)
    ckv_rises = crossings(t, ckv, vdd / 2, rising=True)
    ratios = commanded_ratios(t, ratio_bits, div_rises, div_falls, vdd)
    if div_rises.size < 2:
        raise BenchError(f"{name}: DIV did not start")

    # The detector starts idle from its preset flip-flops
    if not detector_idle(t, up, dn, vdd, div_rises[0]):
        raise BenchError(f"{name}: UP or DN is set before the first DIV edge")

    # The loop closed a fixed time before done rose, at the last slaved REF edge
    done_rises = crossings(t, done, vdd / 2, rising=True)
    if done_rises.size != 1:
        raise BenchError(f"{name}: the run did not reach {SHORT_CYCLES} cycles after closing")
    expected = done_rises[0] - tail - SHORT_CYCLES * TREF
    closing = ref_rises[np.argmin(np.abs(ref_rises - expected))]
    if abs(closing - expected) > 0.5e-9:
        raise BenchError(f"{name}: no REF edge where the loop closed")
    end = closing + SHORT_CYCLES * TREF
    primed = [edge for edge in div_rises[div_rises < closing]
              if np.any((ref_rises > edge) & (ref_rises < edge + 1e-9))]
    print(f"{name}_priming_pulses = {len(primed)}")
    print(f"{name}_first_div_edges_ns = "
          f"{', '.join(f'{edge * 1e9:.2f}' for edge in div_rises[:FIRST_SLAVED + 1])}")
    first_period = np.count_nonzero((ckv_rises > div_rises[0]) & (ckv_rises <= div_rises[1]))
    print(f"{name}_first_period_cycles = {first_period}")
    free = ref_rises[(ref_rises >= closing - 1e-12) & (ref_rises <= end + 1e-9)]
    ref_error = float(np.max(np.abs(np.diff(free) - TREF)))
    if ref_error > REF_PERIOD_LIMIT:
        raise BenchError(f"{name}: REF periods after closing are off by {ref_error * 1e12:.1f} ps")
    start = lock_start(div_rises, ratios, closing, MEAN_RATIO)
    first_lag = float(div_rises[div_rises > closing][0] - closing)
    errors, checked = period_errors(ratios, div_rises, ckv_rises, div_rises[0])
    # counts between REF falling edges, which keeps each lagging DIV edge with its REF edge
    low, high = closing - TREF / 2, end - TREF / 2
    ref_window = ref_rises[(ref_rises >= low) & (ref_rises < high)]
    div_window = div_rises[(div_rises >= low) & (div_rises < high)]
    widths = up_only_widths(t, up, dn, vdd, closing, end)
    return {
        "start_period": start.period, "start_deviation": start.deviation,
        "first_lag": first_lag, "first_lag_error": first_lag - target_lag,
        "period_errors": errors, "periods": checked,
        "count_match": int(ref_window.size == div_window.size),
        "c1top_change": periodic_change(t, c1top, ref_rises, closing, end),
        "up_only_min": float(widths.min()),
        "power": average_power(t, supply, vdd, closing, end, convention="source"),
        "closing": float(closing), "ref_error": ref_error, "simulated": float(t[-1]),
    }


# The edge-by-edge model's answer to the same step

def model_comparison(context, preset, settled, ring):
    corner, vdd, header, netlist, workdir = context[:5]
    try:
        from benches.characterise import characterise as characterise_blocks, codes_around
        from model.loop import step_response as model_step_response
    except ImportError as error:
        print(f"run: model comparison not run, the edge-by-edge model is missing ({error})")
        return True
    progress("model comparison: block characterisation, then the model's step response")
    blocks_dir = workdir / "blocks"
    blocks_dir.mkdir(exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # The loop's own figures stand when the model fails, so its error is reported here.
    try:
        # Only the preset band's curve and the pump rows either side of the preset code
        # enter the step, and the settling run's divider turns by the delay measured here
        # in pll_core, so the model takes the same. The model starts locked, so it needs
        # no VCAL taps and runs the offset at scale 0.
        blocks = characterise_blocks(blocks_dir, corner, vdd, header, netlist, workers=WORKERS,
                                     bands=[preset["band"]], divider_delay=ring["divider_delay"],
                                     pump_codes=codes_around(preset["code"]), calibration=False)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        measured = settled["step"]
        model = model_step_response(blocks, preset["band"], preset["code"], step=STEP_SIZE,
                                    ratio=N_INTEGER, settle_band=SETTLE_BAND,
                                    record_cycles=settled["step_cycles"])
    except Exception as error:  # noqa: BLE001
        print(f"model comparison failed: {type(error).__name__}: {error}", flush=True)
        return False
    peak_diff = abs(abs(model.peak) - abs(measured.peak)) / abs(measured.peak) * 100
    settling_diff = (abs(model.settling_time - measured.settling_time)
                     / measured.settling_time * 100)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"run: model, edge-by-edge from this corner's characterised blocks "
          f"({cpu / 60:.2f} CPU-minutes of characterisation), the settling run's step")
    print(f"model_step_lag_ns = {model.initial * 1e9:.3f}")
    print(f"model_step_peak_error_ns = {abs(model.peak) * 1e9:.3f}")
    print(f"model_step_settling_us = {model.settling_time * 1e6:.3f}")
    print("run: settling run's step against its lag before the step, from the moved REF edge "
          f"over {settled['step_cycles']} cycles, as the model's")
    print(f"transistor_step_lag_ns = {settled['step_lag'] * 1e9:.3f}")
    print(f"transistor_step_peak_error_ns = {abs(measured.peak) * 1e9:.3f}")
    print(f"transistor_step_settling_us = {measured.settling_time * 1e6:.3f}")
    print("run: model against the settling run (transistors but for the ring and dividers)")
    print(f"peak_error_diff_pct = {peak_diff:.2f}")
    print(f"settling_diff_pct = {settling_diff:.2f}")
    return True


# Figures

def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    preset = dict(PRESETS[corner])
    views = print_views(netlist)
    # ngspice skips its model parameter check here, as the kit's own spinit does. That saves
    # about 4 CPU-seconds in the loading of every deck and moves no result.
    (workdir / ".spiceinit").write_text("set ng_nomodcheck\n")
    drawn = ", ".join(f"{cell} {view}" for cell, view in views.items())

    netlist = str(use_merged_netlist(workdir))

    pll_netlist = ROOT / "build/netlist/pll_core.spice"
    if not pll_netlist.is_file():
        raise BenchError(f"{pll_netlist} is missing: run make netlist first")
    subckts = read_subckts(*(Path(path).read_text() for path in (
        netlist, ROOT / "circuits/vco.spice", ROOT / "circuits/mmd.spice",
        ROOT / "circuits/duty_corrector.spice", pll_netlist)))
    for cell in ("pll_core", "vco", "ring_core", "band_bank", "pfd", "loop_filter", "mmd"):
        if cell not in subckts:
            raise BenchError(f"no subcircuit {cell} in the netlists")
    context = (corner, vdd, header, netlist, workdir, subckts, characterisation_subckts(subckts))
    inner = inner_nets(subckts, vdd)
    total_cpu = 0.0

    # Characterisation, once more around the lock point if the first span misses it
    ring = characterise(context, vdd, preset)
    total_cpu += sum(ring["cpu"])
    if not ring["frequency"].min() < N_INTEGER * FREF < ring["frequency"].max():
        slope, offset = np.polyfit(ring["vctrl"], ring["frequency"], 1)
        preset["vctrl"] = float((N_INTEGER * FREF - offset) / slope)
        progress(f"the span misses {N_INTEGER * FREF / 1e9:.2f} GHz; characterising again "
                 f"around {preset['vctrl']:.3f} V")
        ring = characterise(context, vdd, preset)
        total_cpu += sum(ring["cpu"])
    print(f"run: characterisation, pll_core at {corner} ({drawn}) with VCTRL forced "
          f"({sum(ring['cpu']) / 60:.2f} CPU-minutes, ring sweep {ring['cpu'][0] / 60:.2f}, "
          f"divider {ring['cpu'][1] / 60:.2f})")
    print(f"ring_fit_residual_mhz = {ring['frequency_fit'].worst_residual * 1e3:.3f}")
    print(f"ring_fit_low_v = {ring['vctrl'].min():.3f}")
    print(f"ring_fit_high_v = {ring['vctrl'].max():.3f}")
    print(f"divider_delay_ns = {ring['divider_delay'] * 1e9:.3f}")
    preset["vctrl"], _ = vctrl_for(ring, N_INTEGER * FREF)
    kvco = kvco_at(ring, preset["vctrl"])
    print(f"preset_vctrl_v = {preset['vctrl']:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    width = sum(1 for name in subckts["pll_core"].ports if re.fullmatch(r"CODE\d+", name, re.I))
    preset["code"] = pump_code(kvco, width)
    print(f"pump_code = {preset['code']}")

    # Settling run
    image = compile_module(workdir, "loop_divider_model", "loop_divider_model")
    path = settling_deck(context, ring, preset, inner, image)
    progress("settling run: behavioural ring and dividers, the rest on transistors, "
             f"{END_TIME * 1e6:.1f} us")
    cpu = run_ngspice(path)
    total_cpu += cpu
    settled = analyse_settling(workdir, vdd, inner, ring)
    report = settled["report"]
    print("run: settling run, behavioural ring and dividers fitted at this corner, follower, "
          f"decap, detector, pump, filter and bias on transistors ({cpu / 60:.2f} CPU-minutes)")
    print(f"settling_prestep_spread_ns = {settled['prestep_spread'] * 1e9:.3f}")
    print(f"settling_step_ns = {STEP_SIZE * 1e9:.3f}")
    print(f"settling_step_peak_error_ns = {abs(settled['step'].peak) * 1e9:.3f}")
    print(f"settling_step_undershoot_ns = {settled['undershoot'] * 1e9:.3f}")
    print(f"settling_step_settling_us = {settled['step'].settling_time * 1e6:.3f}")
    print(f"settling_ref_count = {report.ref_count}")
    print(f"settling_div_count = {report.div_count}")
    print(f"settling_lag_ns = {report.mean_lag * 1e9:.3f}")
    print(f"settling_residual_span_ns = {report.residual_span * 1e9:.3f}")
    print(f"settling_residual_slope_ps = {report.residual_slope * 1e12:.3f}")
    print(f"settling_vctrl_drift_mv = {report.vctrl_drift * 1e3:.3f}")
    print(f"settling_up_only_min_ns = {settled['up_only_min'] * 1e9:.3f}")
    print(f"settling_vctrl_v = {settled['vctrl']:.4f}")
    print(f"settling_locked = {report.locked}")

    # Short runs on transistors, lagging and leading the settled phase
    vring = float(np.polynomial.polynomial.polyval(settled["start_state"]["vctrl"],
                                                  ring["follower_fit"].coefficients))
    runs = {}
    paths = []
    tails = {}
    for name, offset in (("lagging", LAG_OFFSET), ("leading", -LAG_OFFSET)):
        lead = settled["lag"] + settled["path_delay"] + COSIM_DELAY + DAC_RISE / 2
        tail = SHORT_TAIL
        tails[name] = tail + COSIM_DELAY + DAC_RISE / 2
        image = compile_module(workdir, "loop_reference", f"reference_{name}", {
            "LEAD_NS": f"{lead * 1e9:.4f}", "CLOSING_SHIFT_NS": f"{offset * 1e9:.3f}",
            "VCO_PERIOD_NS": f"{TREF / MEAN_RATIO * 1e9:.6f}",
            "OFFSET_NS": f"{settled['lag'] * 1e9:.4f}", "START_NS": f"{START_PHASE * 1e9:.3f}",
            "FIRST_SLAVED": FIRST_SLAVED,
            "SLAVED_EDGES": SLAVED_EDGES, "OPERATING_RATIO": OPERATING_RATIO,
            "CYCLES": SHORT_CYCLES, "TAIL_NS": f"{tail * 1e9:.3f}"})
        paths.append(short_deck(context, name, settled, preset, inner, image, vring,
                                corrector=measures_power(corner, name)))
    expected = ring["first_div"] + (FIRST_SLAVED + SLAVED_EDGES + SHORT_CYCLES) * TREF
    estimate = WHOLE_LOOP_COST * ring["ring_cpu_per_ns"] * expected * 1e9 / 60
    carried = (f", {CORRECTOR_COST * estimate:.1f} for the {POWER_RUN} run with the duty corrector"
               if corner in POWER_CORNERS else "")
    progress(f"lagging and leading runs, whole loop on transistors, about {expected * 1e9:.0f} ns "
             f"each, {WORKERS} at a time; projected {estimate:.1f} CPU-minutes each{carried}")
    cpus = run_parallel(paths)
    total_cpu += sum(cpus)
    print(f"run: lagging and leading, whole loop on transistors ({drawn}) at 20.05, REF slaved "
          f"to DIV until the loop closes, then {SHORT_CYCLES} reference cycles with DIV "
          f"{LAG_OFFSET * 1e9:.1f} ns behind and ahead of the settled lag")
    print(f"lagging_cpu_min = {cpus[0] / 60:.2f}")
    print(f"leading_cpu_min = {cpus[1] / 60:.2f}")
    for (name, offset), cpu in zip((("lagging", LAG_OFFSET), ("leading", -LAG_OFFSET)), cpus):
        runs[name] = analyse_short(workdir, name, vdd, inner, settled["lag"] + offset,
                                   tails[name])
        run = runs[name]
        print(f"{name}_closing_ns = {run['closing'] * 1e9:.2f}")
        print(f"{name}_simulated_ns = {run['simulated'] * 1e9:.1f}")
        print(f"{name}_start_period_ns = {run['start_period'] * 1e9:.4f}")
        print(f"{name}_start_deviation_pct = {run['start_deviation'] * 100:.3f}")
        print(f"{name}_first_lag_ns = {run['first_lag'] * 1e9:.3f}")
        print(f"{name}_first_lag_error_ns = {run['first_lag_error'] * 1e9:.3f}")
        print(f"{name}_period_errors = {run['period_errors']}")
        print(f"{name}_periods_checked = {run['periods']}")
        print(f"{name}_count_match = {run['count_match']}")
        print(f"{name}_c1top_change_mv = {run['c1top_change'] * 1e3:.4f}")
        label = "power" if measures_power(corner, name) else "power_without_corrector"
        print(f"{name}_{label}_mw = {run['power'] * 1e3:.3f}")
    lagging, leading = runs["lagging"], runs["leading"]
    projection = cpus[0] / lagging["simulated"] * END_TIME / 60
    print(f"projected_whole_settling_cpu_min = {projection:.0f}")
    print(f"c1top_change_difference_mv = "
          f"{(lagging['c1top_change'] - leading['c1top_change']) * 1e3:.4f}")
    started = all(abs(run["start_deviation"]) <= START_LIMIT
                  and abs(run["first_lag_error"]) <= FIRST_LAG_LIMIT for run in runs.values())
    counts = all(run["period_errors"] == 0 and run["count_match"] for run in runs.values())
    correction = lagging["c1top_change"] > 0 > leading["c1top_change"]
    print(f"transistor_started_in_lock = {int(started)}")
    print(f"transistor_count_right = {int(counts)}")
    print(f"transistor_correction_right = {int(correction)}")

    # Figures of the loop
    if corner in POWER_CORNERS:
        print("run: loop figures; locked from the settling run and both transistor runs, power "
              f"from the {POWER_RUN} run in fractional mode, the one with the duty corrector")
    else:
        print("run: loop figures; locked from the settling run and both transistor runs, no "
              f"power at {corner}, where neither run carries the duty corrector")
    print(f"locked = {int(report.locked and started and counts and correction)}")
    if corner in POWER_CORNERS:
        print(f"power_mw = {runs[POWER_RUN]['power'] * 1e3:.3f}")
    up_only = min(settled["up_only_min"], lagging["up_only_min"], leading["up_only_min"])
    print(f"up_only_min_ns = {up_only * 1e9:.3f}")
    compared = model_comparison(context, preset, settled, ring)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench_cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"run: the whole loop bench at {corner}, user and sys time of the script and its runs")
    print(f"bench_cpu_min = {bench_cpu / 60:.2f}")
    (workdir / "loop_runs.json").write_text(json.dumps({
        "corner": corner, "vdd": vdd, "step_time": step_edge() + settled["path_delay"],
        "frac_time": FRAC_TIME, "lock_window": settled["window"], "ref_start": REF_START,
    }))
    if not compared:
        return 1
    progress("loop bench: every run gave its figures")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KitError, WaveformError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
