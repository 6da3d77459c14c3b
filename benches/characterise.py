"""Block figures for the loop model, measured at one corner through the sign-off netlist."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.kit import IPED_MIRROR, KitError, netlist_views, run_deck, standard_cells  # noqa: E402
from measure.edges import crossings  # noqa: E402
from model.blocks import Blocks  # noqa: E402

FREF = 50e6

# Control window per corner, the follower's live region
WINDOWS = {"tt": (1.2, 1.55), "slow": (1.1, 1.46), "fast": (1.3, 1.64)}

TUNING_POINTS = 6
TUNING_STEP = 20e-12
TUNING_STOP = 38e-9
# Above the follower's live window a point ran up to 0.4% slower than the one below it
# (tt), which the margin covers with room.
TUNING_MARGIN = 1.05
TUNING_SLACK = 0.5e-9
TUNING_FIRST = 2
TUNING_PERIODS = 5
PUMP_CODES = (8, 16, 26, 40, 64, 127)
PUMP_SWEEP_STEP = 0.05
PUMP_RAMP_TIME = 10e-6
FILTER_FREQUENCIES = "dec 4 1e6 5e7"
PROBE_STEP = 0.01
# From its operating point the mmd missed DIV edges for up to 50 ns (seen at fast). With
# its ratio flip-flops preset to the word it divides from the first edge, and the edges
# after the first count.
DIVIDER_PERIOD = 1.6e-9
DIVIDER_STOP = 45e-9
DIVIDER_SETTLE = 12e-9
# 80 steps a clock period. Against 10 ps the delay moved by 3.7 ps at tt (0.862 to 0.866 ns)
# and the run took 0.6 of the CPU.
DIVIDER_STEP = 20e-12


class CharacterisationError(RuntimeError):
    """A block run failed or gave no figure."""


# Netlist helpers

def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text)
    if not match:
        raise CharacterisationError(f"subcircuit {name} not found")
    return match.group(1).replace("\n+", " ").split()


def bus_width(ports, stem):
    return sum(1 for p in ports if re.fullmatch(rf"{stem}\d+", p, re.I))


def instance(label, subckt, ports, nets):
    """One instance line, every port named in nets (case-insensitive)."""
    lookup = {k.upper(): v for k, v in nets.items()}
    missing = [p for p in ports if p.upper() not in lookup]
    if missing:
        raise CharacterisationError(f"{subckt}: no net for ports {missing}")
    return f"X{label} " + " ".join(lookup[p.upper()] for p in ports) + f" {subckt}"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def loading_options(folder):
    """ngspice's start-up file for the runs in folder.

    We skip ngspice's model parameter check, as the kit's own spinit does. It costs about
    a third of the 10 to 15 CPU-seconds that a deck of pll_core takes to load, and the
    runs' results do not change by a bit.
    """
    (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\n")


class Decks:
    """Deck writing against this run's netlist and the project's level files."""

    def __init__(self, workdir, corner, vdd, header, netlist):
        self.workdir = Path(workdir)
        loading_options(self.workdir)
        self.corner = corner
        self.vdd = vdd
        self.header = header
        self.netlist = netlist
        self.netlist_text = Path(netlist).read_text()
        self.levels = {name: (ROOT / f"circuits/{name}.spice") for name in ("vco", "mmd")}
        level_text = "".join(path.read_text() for path in self.levels.values())
        self.ports = {}
        for name in ("pfd", "charge_pump", "loop_filter", "bias_gen", "div2", "clock_buffer"):
            self.ports[name] = subckt_ports(self.netlist_text, name)
        for name in ("vco", "mmd"):
            self.ports[name] = subckt_ports(level_text, name)
        self.code_bits = bus_width(self.ports["charge_pump"], "CODE")
        self.scale_bits = bus_width(self.ports["charge_pump"], "OFFSET_SCALE")
        self.cal_bits = bus_width(self.ports["bias_gen"], "CAL_SEL")
        self.iped = any(p.upper() == "IPED" for p in self.ports["vco"])

    def write(self, name, lines, levels=()):
        text = "\n".join(lines) + "\n"
        extra = standard_cells([text] + [self.levels[level].read_text() for level in levels],
                               self.netlist_text)
        cells = self.workdir / f"{name}_kit_cells.spice"
        cells.write_text(extra)
        head = [f"* {name} at {self.corner}", f".include {self.header}", f".include {self.netlist}",
                f".include {cells}"] + [f".include {self.levels[level]}" for level in levels]
        path = self.workdir / f"{name}.cir"
        path.write_text("\n".join(head) + "\n" + text)
        return path

    def pump_nets(self, code=0, up=0, down=0, offset=0, scale=0, precharge=0):
        high = lambda bit: "vdd" if bit else "0"
        nets = {"UP": high(up), "UPB": high(not up), "DN": high(down), "DNB": high(not down),
                "OFFSET_EN": high(offset), "PRECHARGE1": high(precharge), "PRECHARGE0": high(precharge),
                "VCAL": "vcal", "OUT": "out", "C1TOP": "c1top", "IREF": "iref", "VDD": "vdd", "VSS": "0"}
        for k, bit in enumerate(bits(code, self.code_bits)):
            nets[f"CODE{k}"] = high(bit)
        for k, bit in enumerate(bits(scale, self.scale_bits)):
            nets[f"OFFSET_SCALE{k}"] = high(bit)
        return nets

    def support(self, pump_nets=None, cal_sel=None, bias_nets=None):
        """bias_gen and charge_pump as pll_core joins them; control levels as sources to alter.

        bias_nets puts the caller's own nets on bias_gen's ports in place of those sources.
        """
        lines = []
        nets = {"EN": "vdd", "CAL_EN": "cal_en", "IREF": "iref", "IPED": "iped", "VCAL": "vcal",
                "VBN": "vbn", "VDD": "vdd", "VSS": "0"}
        sources = {}
        for k in range(self.cal_bits):
            nets[f"CAL_SEL{k}"] = f"cal_sel{k}"
            level = 0 if cal_sel is None else bits(cal_sel, self.cal_bits)[k] * self.vdd
            sources[f"CAL_SEL{k}"] = f"Vcal_sel{k} cal_sel{k} 0 {level}"
        sources["CAL_EN"] = f"Vcal_en cal_en 0 {0 if cal_sel is None else self.vdd}"
        own = {port.upper(): net for port, net in (bias_nets or {}).items()}
        nets.update(own)
        lines += [line for port, line in sources.items() if port not in own]
        lines.append(instance("bias", "bias_gen", self.ports["bias_gen"], nets))
        lines.append(instance("pump", "charge_pump", self.ports["charge_pump"],
                              pump_nets or self.pump_nets()))
        return lines

    def vco(self, band_nets, vctrl="vctrl"):
        nets = {"VCTRL": vctrl, "CKV": "ckv", "VDD": "vdd", "VSS": "0", "IPED": "iped"}
        nets.update(band_nets)
        return instance("vco", "vco", self.ports["vco"], nets)


# Runs

def run_ngspice(path):
    """Run one deck; return its log and the CPU seconds it took."""
    returncode, text, cpu = run_deck(path)
    if returncode != 0 or re.search(r"(?m)^\s*Error", text) or "Simulation interrupted" in text:
        tail = "\n".join(text.splitlines()[-12:])
        raise CharacterisationError(f"ngspice failed on {path.name} (rc {returncode}):\n{tail}")
    return text, cpu


def run_all(paths, workers):
    """Run decks side by side, one ngspice thread each; logs and CPU seconds by deck name."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_ngspice, paths))
    logs = {path.stem: log for path, (log, _) in zip(paths, results)}
    cpu = {path.stem: seconds for path, (_, seconds) in zip(paths, results)}
    return logs, cpu


def tagged(log, tag, fields, name):
    """Rows of 'tag v1 v2 ...' lines in a log, as floats."""
    rows = []
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != fields + 1:
                raise CharacterisationError(f"{name}: garbled line {line!r}")
            try:
                rows.append([float(p) for p in parts[1:]])
            except ValueError:
                raise CharacterisationError(f"{name}: garbled line {line!r}") from None
    return rows


def control(lines):
    return [".control", "set num_threads=1", "option method=trap", *lines, "rusage all", ".endc", ".end"]


# Oscillator

def tuning_grid(corner, vdd):
    low, high = WINDOWS[corner]
    return np.round(np.linspace(low, min(high + 0.05, vdd - 0.1), TUNING_POINTS), 4)


def iped_lines(decks):
    """bias_gen's pedestal output as the oscillator bench models it, an NMOS mirror sinking 20 uA.

    bias_gen itself would cost four times the CPU of each tuning run.
    """
    if not decks.iped:
        return []
    return IPED_MIRROR.format(vdd=1.8).splitlines()


def ckv_load():
    """The mmd and div2 inputs with their routing, as the oscillator bench loads CKV."""
    return ["Xload_mmd ckv 0 0 vdd vdd load_mmd sky130_fd_sc_hd__inv_2",
            "Xload_div2 ckv 0 0 vdd vdd load_div2 sky130_fd_sc_hd__inv_2", "Cwire ckv 0 10f"]


def tuning_deck(decks, name, bands, grid):
    band_nets = {f"BAND{k}": f"b{k}" for k in range(4)}
    lines = [f"Vdd vdd 0 {decks.vdd}", "Vctrl vctrl 0 1.2", *[f"Vb{k} b{k} 0 0" for k in range(4)],
             *iped_lines(decks), decks.vco(band_nets), *ckv_load()]
    text = (ROOT / "circuits/vco.spice").read_text()
    if re.search(r"\bP1\b", text):
        lines.append(".ic v(xvco.p1)=0")
    return decks.write(name, lines + control(tuning_control(bands, grid, decks.vdd)), levels=("vco", "mmd"))


def tuning_control(bands, grid, vdd):
    """Control lines of the tuning runs, slowest band first and each band up its grid.

    Each run stops a margin after the last edge of a run known to be slower: the
    point below in the same band, or for a band's first point the slower band before it.
    """
    half = vdd / 2
    body = ["save ckv", f"set first_stop = {TUNING_STOP:.3e}"]
    for band in sorted(bands, reverse=True):
        for k, bit in enumerate(bits(band, 4)):
            body.append(f"alter vb{k} dc = {bit * vdd}")
        body.append("set stop = $first_stop")
        for index, point in enumerate(grid):
            body += [
                f"alter vctrl dc = {point}",
                f"tran {TUNING_STEP:.3e} $stop 0 {TUNING_STEP:.3e}",
                f"meas tran first when v(ckv)={half} rise={TUNING_FIRST}",
                f"meas tran last when v(ckv)={half} rise={TUNING_FIRST + TUNING_PERIODS}",
                f"echo tune {band} {point} $&first $&last",
                f"let next = {TUNING_MARGIN} * last + {TUNING_SLACK:.3e}",
                f"if next > {TUNING_STOP:.3e}",
                f"let next = {TUNING_STOP:.3e}",
                "end",
                "set stop = $&next",
                *(["set first_stop = $&next"] if index == 0 else []),
                "destroy all",
            ]
    return body


def tuning_figures(logs, names, bands_by_deck, grid):
    curves = {}
    for name, bands in zip(names, bands_by_deck):
        rows = tagged(logs[name], "tune", 4, name)
        for band in bands:
            points = {round(v, 4): TUNING_PERIODS / (last - first) for b, v, first, last in rows
                      if int(b) == band and last > first}
            if len(points) != len(grid):
                raise CharacterisationError(f"band {band}: the ring gave {len(points)} of "
                                            f"{len(grid)} frequencies")
            curves[band] = [points[round(v, 4)] for v in grid]
    return curves


# Pump

def pump_grid(corner, vdd):
    low, _ = WINDOWS[corner]
    return np.round(np.arange(low - 0.2, vdd - 0.1 + 1e-9, PUMP_SWEEP_STEP), 4)


def pump_deck(decks, name, codes, grid, scales=True):
    """Pump currents along a slow triangle on the output, one run per code and state.

    A DC sweep needs gmin stepping at every point here and costs five times as much. Going
    up and down the same voltages, the output capacitance's current cancels in the mean.
    """
    # The ramp turns beyond the grid, so no grid point sits on the turn.
    low, high = grid[0], grid[-1] + PUMP_SWEEP_STEP / 2
    ramp = PUMP_RAMP_TIME
    lines = [f"Vdd vdd 0 {decks.vdd}", "Viped iped 0 1.0",
             f"Vout out 0 PWL(0 {low} {ramp / 10:.3e} {low} {1.1 * ramp:.3e} {high} {2.1 * ramp:.3e} {low})",
             "Rc1top c1top out 1k"]
    nets = decks.pump_nets()
    for key in nets:
        if key.startswith(("CODE", "UP", "UPB", "DN", "DNB", "OFFSET_EN", "OFFSET_SCALE")):
            nets[key] = f"ctl_{key.lower()}"
    lines += [f"V{net} {net} 0 0" for key, net in nets.items() if net.startswith("ctl_")]
    lines += decks.support(pump_nets=nets)
    run = f"tran {ramp / 100:.3e} {2.1 * ramp:.3e} 0 {ramp / 40:.3e}"
    body = ["set wr_singlescale", "set wr_vecnames"]
    states = {"up": {"up": 1, "dnb": 1}, "down": {"upb": 1, "dn": 1},
              "offset": {"upb": 1, "dnb": 1, "offset_en": 1}}
    cases = [(code, state, 0) for code in codes for state in states]
    if scales:
        cases += [(26, "offset", s) for s in range(1, 1 << decks.scale_bits)]
    for code, state, scale in cases:
        levels = {net: 0 for net in nets.values() if net.startswith("ctl_")}
        for k, bit in enumerate(bits(code, decks.code_bits)):
            levels[f"ctl_code{k}"] = bit
        for k, bit in enumerate(bits(scale, decks.scale_bits)):
            levels[f"ctl_offset_scale{k}"] = bit
        for key, bit in states[state].items():
            levels[f"ctl_{key}"] = bit
        body += [f"alter v{net} dc = {bit * decks.vdd}" for net, bit in sorted(levels.items())]
        body += [run, f"wrdata {decks.workdir}/{name}_{state}_{code}_{scale}.txt v(out) i(vout)", "destroy all"]
    return decks.write(name, lines + control(body)), cases


def read_sweep(path, grid):
    """Current at each grid voltage, the mean of the rising and the falling ramp."""
    if not path.is_file():
        raise CharacterisationError(f"{path.name}: no sweep written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise CharacterisationError(f"{path.name}: garbled sweep") from None
    if data.shape[1] != 3 or data.shape[0] < 4:
        raise CharacterisationError(f"{path.name}: garbled sweep")
    t, volts, current = data.T
    turn = int(np.argmax(volts))
    rising, falling = slice(0, turn + 1), slice(turn, None)
    if volts[turn] < grid[-1] + 1e-3 or volts[0] > grid[0] + 1e-6 or volts[-1] > grid[0] + 1e-3:
        raise CharacterisationError(f"{path.name}: the ramp does not cover the grid")
    up = np.interp(grid, volts[rising], current[rising])
    down = np.interp(grid, volts[falling][::-1], current[falling][::-1])
    return (up + down) / 2


def pump_figures(decks, name, cases, grid):
    tables = {"up": {}, "down": {}, "offset": {}}
    scales = {}
    for code, state, scale in cases:
        current = read_sweep(decks.workdir / f"{name}_{state}_{code}_{scale}.txt", grid)
        # i(vout) is the current into the source, so the pump's UP side reads positive.
        sign = 1 if state == "up" else -1
        if np.median(sign * current) <= 0:
            raise CharacterisationError(f"pump {state} at code {code} has the wrong sign")
        if scale == 0:
            tables[state][code] = list(sign * current)
        else:
            scales[scale] = sign * current
    ratios = {0: 1.0}
    low, high = WINDOWS[decks.corner]
    inside = (grid >= low) & (grid <= high)
    for scale, current in scales.items():
        reference = np.asarray(tables["offset"][26])
        ratios[scale] = float(np.mean(current[inside] / reference[inside]))
    return tables, ratios


# Filter and follower

def filter_deck(decks, name, bias_points, with_vco):
    lines = [f"Vdd vdd 0 {decks.vdd}", "Vbias bias 0 1.2", "Rbias bias in 1e9", "Iac 0 in dc 0 ac 1",
             "Xfilter in c1top vctrl 0 loop_filter"]
    if with_vco:
        lines += [f"Vb{k} b{k} 0 0" for k in range(4)]
        lines += decks.support()
        lines.append(decks.vco({f"BAND{k}": f"b{k}" for k in range(4)}))
        # Nothing on CKV reaches VCTRL's admittance at the operating point, so the mmd, div2
        # and buffer stay out. With them each operating point took six times the CPU, and
        # the follower's gate came out the same to six digits (tt).
        lines.append("Cwire ckv 0 20f")
        lines.append("Vout out 0 1.0")
        if decks.iped:
            lines.append("Viped_load iped_load 0 1.0")
            lines.append("Riped_keep iped iped_load 1e9")
    body = ["set wr_singlescale", "set wr_vecnames"]
    for k, point in enumerate(bias_points):
        body += [f"alter vbias dc = {point}", f"ac {FILTER_FREQUENCIES}",
                 f"wrdata {decks.workdir}/{name}_{k}.txt real(v(in)) imag(v(in)) real(v(c1top)) "
                 "imag(v(c1top)) real(v(xfilter.mid)) imag(v(xfilter.mid)) real(v(vctrl)) imag(v(vctrl))",
                 "destroy all"]
    return decks.write(name, lines + control(body), levels=("vco",) if with_vco else ())


def read_ac(path):
    if not path.is_file():
        raise CharacterisationError(f"{path.name}: no AC data")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 9 or data.shape[0] < 3:
        raise CharacterisationError(f"{path.name}: garbled AC data")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(4)]


def follower_gate(path, bare):
    """Capacitance that the follower adds at VCTRL, from the current R4 brings in beyond C4's own."""
    f, (v_in, v_c1, v_mid, v_out) = read_ac(path)
    w = 2 * np.pi * f
    admittance = (v_mid - v_out) / bare["r4"] / v_out - 1j * w * bare["c4"]
    usable = f <= 2e7
    gate = float(np.mean(admittance.imag[usable] / w[usable]))
    if not 0 < gate < 20e-12:
        raise CharacterisationError(f"{path.name}: follower gate of {gate:.3e} F")
    return gate


def fit_filter(path):
    """G1 C1 C2 G3 C3 G4 C4 from node voltages for 1 A into the filter's input, by least squares."""
    f, (v_in, v_c1, v_mid, v_out) = read_ac(path)
    jw = 2j * np.pi * f
    zero = np.zeros_like(v_in)
    # Columns: G1, C1, C2, G3, C3, G4, C4
    rows = [
        (np.stack([v_in - v_c1, -jw * v_c1, zero, zero, zero, zero, zero], 1), zero),
        (np.stack([zero, zero, zero, v_in - v_mid, -jw * v_mid, -(v_mid - v_out), zero], 1), zero),
        (np.stack([zero, zero, zero, zero, zero, v_mid - v_out, -jw * v_out], 1), zero),
        (np.stack([v_in - v_c1, zero, jw * v_in, v_in - v_mid, zero, zero, zero], 1), zero + 1),
    ]
    matrix = np.concatenate([r[0] for r in rows])
    target = np.concatenate([r[1] for r in rows])
    real_matrix = np.concatenate([matrix.real, matrix.imag])
    real_target = np.concatenate([target.real, target.imag])
    scale = np.array([1e-4, 1e-10, 1e-12, 1e-4, 1e-12, 1e-4, 1e-12])
    solution, *_ = np.linalg.lstsq(real_matrix * scale, real_target, rcond=None)
    g1, c1, c2, g3, c3, g4, c4 = solution * scale
    residual = np.linalg.norm(real_matrix @ (solution * scale) - real_target)
    if min(g1, c1, c2, g3, c3, g4, c4) <= 0 or residual > 1e-3:
        raise CharacterisationError(f"{path.name}: filter fit failed (residual {residual:.2e})")
    return {"r1": 1 / g1, "c1": c1, "c2": c2, "r3": 1 / g3, "c3": c3, "r4": 1 / g4, "c4": c4}


# Detector

def pfd_deck(decks, name):
    vdd = decks.vdd
    # REF leads DIV by 3 ns in the first cycle, DIV leads REF by 3 ns in the second
    def pulse(rises):
        points = ["0 0"]
        for rise in rises:
            points += [f"{rise}n 0", f"{rise + 0.1}n {vdd}", f"{rise + 10}n {vdd}", f"{rise + 10.1}n 0"]
        return "PWL(" + " ".join(points) + ")"
    lines = [f"Vdd vdd 0 {vdd}", "Vout out 0 1.3", "Viped iped 0 1.0",
             f"Vref_src ref_src 0 {pulse([5, 28])}", f"Vdiv_src div_src 0 {pulse([8, 25])}",
             "Xref_a ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2",
             "Xref_b ref_b 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4",
             "Xdiv_a div_src 0 0 vdd vdd div_b sky130_fd_sc_hd__inv_2",
             "Xdiv_b div_b 0 0 vdd vdd div sky130_fd_sc_hd__inv_4",
             instance("pfd", "pfd", decks.ports["pfd"], {"REF": "ref", "DIV": "div", "UP": "up", "UPB": "upb",
                                                         "DN": "dn", "DNB": "dnb", "VDD": "vdd", "VSS": "0"}),
             "Xfilter out_f c1top vfilter 0 loop_filter", "Rkeep out_f out 1"]
    nets = decks.pump_nets(code=26, offset=1)
    nets.update({"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb"})
    lines += decks.support(pump_nets=nets)
    half = vdd / 2
    body = ["tran 10p 34n 0 10p"]
    for k in (1, 2):
        body += [f"meas tran up_rise{k} when v(up)={half} rise={k}",
                 f"meas tran dn_rise{k} when v(dn)={half} rise={k}",
                 f"meas tran up_fall{k} when v(up)={half} fall={k}",
                 f"meas tran dn_fall{k} when v(dn)={half} fall={k}",
                 f"echo edges{k} $&up_rise{k} $&dn_rise{k} $&up_fall{k} $&dn_fall{k}"]
    return decks.write(name, lines + control(body))


def reset_width(log, name):
    widths = []
    for k, tag in ((1, "edges1"), (2, "edges2")):
        rows = tagged(log, tag, 4, name)
        if len(rows) != 1:
            raise CharacterisationError(f"{name}: detector edges of case {k} missing")
        up_rise, dn_rise, up_fall, dn_fall = rows[0]
        later = max(up_rise, dn_rise)
        expected_first = up_rise if k == 1 else dn_rise
        if expected_first >= later:
            raise CharacterisationError(f"{name}: case {k} has its edges in the wrong order")
        widths.append((up_fall + dn_fall) / 2 - later)
    if min(widths) <= 0:
        raise CharacterisationError(f"{name}: no reset pulse")
    return float(np.mean(widths))


# Divider

def mmd_deck(decks, name, period=DIVIDER_PERIOD, ratio=8):
    vdd = decks.vdd
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vck ck_src 0 PULSE(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
             "Xck_a ck_src 0 0 vdd vdd ck_b sky130_fd_sc_hd__inv_4",
             "Xck_b ck_b 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_8",
             *[f"Vn{k} n{k} 0 {bit * vdd}" for k, bit in enumerate(bits(ratio, 5))],
             instance("mmd", "mmd", decks.ports["mmd"],
                      {"CKV": "ckv", **{f"N{k}": f"n{k}" for k in range(5)}, "DIV": "div",
                       "VDD": "vdd", "VSS": "0"}),
             "Xload_div2 ckv 0 0 vdd vdd load_div2 sky130_fd_sc_hd__inv_2", "Cwire ckv 0 10f",
             ".ic " + " ".join(f"v({node})={level * vdd}" for node, level in ratio_presets(decks, "xmmd", ratio))]
    body = ["set wr_singlescale", "set wr_vecnames", f"tran {DIVIDER_STEP:.3e} {DIVIDER_STOP:.3e} 0 {DIVIDER_STEP:.3e}",
            "linearize v(ckv) v(div)",
            f"wrdata {decks.workdir}/{name}.txt v(ckv) v(div)"]
    return decks.write(name, lines + control(body), levels=("mmd",))


def ratio_presets(decks, instance, ratio):
    """Storage nodes of the mmd's ratio flip-flops in instance, each at 0 or 1, for ratio."""
    from benches.loop import ratio_flop_states, read_subckts
    return ratio_flop_states(read_subckts(decks.levels["mmd"].read_text()), instance, ratio)


def div_delay(decks, name, period=DIVIDER_PERIOD, ratio=8):
    path = decks.workdir / f"{name}.txt"
    if not path.is_file():
        raise CharacterisationError(f"{name}: no waveform written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    t, ckv, div = data[:, 0], data[:, 1], data[:, 2]
    ckv_edges = crossings(t, ckv, decks.vdd / 2, rising=True)
    div_edges = crossings(t, div, decks.vdd / 2, rising=True)
    div_edges = div_edges[div_edges > DIVIDER_SETTLE]
    if div_edges.size < 2:
        raise CharacterisationError(f"{name}: DIV gave {div_edges.size} edges")
    spacing = np.diff(div_edges)
    if np.max(np.abs(spacing - ratio * period)) > 0.05 * period:
        raise CharacterisationError(f"{name}: DIV does not divide by {ratio}")
    delays = [d - ckv_edges[ckv_edges < d][-1] for d in div_edges]
    return float(np.mean(delays))


# Calibration taps

def vcal_deck(decks, name):
    lines = [f"Vdd vdd 0 {decks.vdd}", "Vout out 0 1.2", "Vc1 c1top 0 1.2", "Viped iped 0 1.0",
             "Vprecharge precharge 0 0"]
    nets = decks.pump_nets(code=26)
    nets.update({"PRECHARGE1": "precharge", "PRECHARGE0": "precharge"})
    lines += decks.support(pump_nets=nets, cal_sel=0)
    body = []
    step = PROBE_STEP
    for tap in range(1 << decks.cal_bits):
        body += [f"alter vcal_sel{k} dc = {bit * decks.vdd}" for k, bit in enumerate(bits(tap, decks.cal_bits))]
        body += ["alter vprecharge dc = 0", "op", "set open = $&v(vcal)", "destroy all",
                 f"alter vprecharge dc = {decks.vdd}",
                 "alter vout dc = $open", "alter vc1 dc = $open", "op",
                 "set base_out = $&i(vout)", "set base_c1 = $&i(vc1)",
                 f"let raised = $open + {step}", "alter vout dc = $&raised", "destroy all", "op",
                 "set out_out = $&i(vout)", "set out_c1 = $&i(vc1)",
                 f"let raised = $open + {step}", "alter vout dc = $open", "alter vc1 dc = $&raised",
                 "destroy all", "op",
                 "set c1_out = $&i(vout)", "set c1_c1 = $&i(vc1)",
                 f"echo tap {tap} $open $base_out $base_c1 $out_out $out_c1 $c1_out $c1_c1",
                 "destroy all"]
    return decks.write(name, lines + control(body))


def star_resistances(y11, y12, y22):
    """Source, OUT switch and C1TOP switch resistances of a star from its two-port conductances."""
    p, q, r = y11 + y12, y22 + y12, -y12
    if min(p, q, r) <= 0:
        raise CharacterisationError("precharge path is not a passive star")
    switch_out = p + r + p * r / q
    switch_c1 = q + r + q * r / p
    source = p + q + p * q / r
    return [1 / source, 1 / switch_out, 1 / switch_c1]


def vcal_figures(log, name, cal_bits):
    taps, resistances = {}, {}
    for row in tagged(log, "tap", 8, name):
        tap, open_v, base_out, base_c1, out_out, out_c1, c1_out, c1_c1 = row
        # i(v) is the current out of the circuit into each source's positive node.
        y11 = -(out_out - base_out) / PROBE_STEP
        y21 = -(out_c1 - base_c1) / PROBE_STEP
        y12 = -(c1_out - base_out) / PROBE_STEP
        y22 = -(c1_c1 - base_c1) / PROBE_STEP
        key = f"tap{int(tap)}"
        taps[key] = open_v
        resistances[key] = star_resistances(y11, (y12 + y21) / 2, y22)
    if len(taps) != 1 << cal_bits:
        raise CharacterisationError(f"{name}: {len(taps)} of {1 << cal_bits} taps measured")
    return taps, resistances


# Whole corner

def codes_around(code, codes=PUMP_CODES):
    """The measured pump codes between which the model interpolates at code."""
    below = [c for c in codes if c <= code]
    above = [c for c in codes if c >= code]
    return sorted({*below[-1:], *above[:1]})


def characterise(workdir, corner, vdd, header, netlist, workers=4, bands=range(16), divider_delay=None,
                 pump_codes=None, calibration=True):
    """Every block's figures at one corner, as the model reads them.

    A caller that needs fewer bands or pump codes, or that has measured the mmd's delay
    in its own set-up, passes them, and those runs are left out. Without calibration
    the VCAL taps and the offset scales other than 0 are not measured, which serves a
    model that starts locked.
    """
    bands = sorted(set(bands))
    if not bands or not all(0 <= band < 16 for band in bands):
        raise CharacterisationError(f"no such bands: {bands}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    decks = Decks(workdir, corner, vdd, header, netlist)

    grid = tuning_grid(corner, vdd)
    band_groups = [group for group in (bands[k::workers] for k in range(workers)) if group]
    tuning_names = [f"tuning_{k}" for k in range(len(band_groups))]
    paths = [tuning_deck(decks, name, bands, grid) for name, bands in zip(tuning_names, band_groups)]
    codes = [c for c in PUMP_CODES if c < 1 << decks.code_bits] or [(1 << decks.code_bits) - 1]
    if pump_codes is not None:
        codes = sorted(set(pump_codes))
        if not codes or not all(0 < code < 1 << decks.code_bits for code in codes):
            raise CharacterisationError(f"no such pump codes: {codes}")
    sweep = pump_grid(corner, vdd)
    pump_path, cases = pump_deck(decks, "pump", codes, sweep, scales=calibration)
    low, high = WINDOWS[corner]
    follower_points = [low, (low + high) / 2, high]
    paths += [pump_path,
              filter_deck(decks, "filter_bare", [(low + high) / 2], False),
              filter_deck(decks, "filter_follower", follower_points, True),
              pfd_deck(decks, "detector")]
    if calibration:
        paths.append(vcal_deck(decks, "vcal"))
    if divider_delay is None:
        paths.append(mmd_deck(decks, "divider"))
    logs, cpu = run_all(paths, workers)

    tuning = tuning_figures(logs, tuning_names, band_groups, grid)
    pump, scales = pump_figures(decks, "pump", cases, sweep)
    bare = fit_filter(workdir / "filter_bare_0.txt")
    gate = max(follower_gate(workdir / f"filter_follower_{k}.txt", bare) for k in range(len(follower_points)))
    taps, resistances = vcal_figures(logs["vcal"], "vcal", decks.cal_bits) if calibration else ({}, {})
    try:
        views = netlist_views(decks.netlist_text)
        drawn = ", ".join(f"{cell} {view}" for cell, view in views.items())
    except KitError:
        drawn = "schematic"
    run = f"characterisation at {corner}, {drawn}"
    if len(bands) < 16:
        run += f", bands {', '.join(map(str, bands))} only"
    if pump_codes is not None:
        run += f", pump codes {', '.join(map(str, codes))} only"
    if not calibration:
        run += ", no VCAL taps or offset scales"
    if divider_delay is not None:
        run += ", the caller's mmd delay"
    blocks = Blocks(
        corner=corner, vdd=vdd, fref=FREF, window=WINDOWS[corner],
        tuning_vctrl=list(grid), tuning_hz=tuning,
        pump_vctrl=list(sweep), pump_up=pump["up"], pump_down=pump["down"], pump_offset=pump["offset"],
        r1=bare["r1"], c1=bare["c1"], c2=bare["c2"], r3=bare["r3"], c3=bare["c3"], r4=bare["r4"],
        c4=bare["c4"] + gate, follower_gate=gate,
        reset_width=reset_width(logs["detector"], "detector"),
        div_delay=div_delay(decks, "divider") if divider_delay is None else divider_delay,
        vcal_taps=taps, vcal_resistance=resistances, offset_scale_ratio=scales,
        sources={"blocks": run, "generator": "benches/characterise.py in the model bench (make blocks keeps tt)",
                 "cpu_s": cpu},
    )
    return blocks

