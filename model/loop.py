"""Edge-by-edge time-domain model of the fraction-tick loop."""

import bisect
import copy
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from measure.phase import step_response as step_figures
from model.blocks import Blocks

# Filter nodes: C1's top plate, the pump output (C2), the ladder's middle (C3),
# VCTRL at the follower's gate (C4), and the VCAL node of the precharge path.
C1TOP, PUMP, MIDDLE, VCTRL, VCAL = range(5)
VCAL_NODE_CAP = 50e-15
QUADRATURE_STEP = 1e-9


class ModelError(RuntimeError):
    """The model was driven outside what it can represent."""


# Filter

def filter_matrices(blocks, precharge_resistance=None):
    """Node equations C dv/dt = -G v + B u of the filter with u = (pump current, VCAL tap).

    While precharging, the tap drives the VCAL node through its source resistance,
    and the two precharge switches join that node to the pump output and to C1's top.
    """
    g1, g3, g4 = 1 / blocks.r1, 1 / blocks.r3, 1 / blocks.r4
    conductance = np.zeros((5, 5))

    def resistor(a, b, g):
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    resistor(PUMP, C1TOP, g1)
    resistor(PUMP, MIDDLE, g3)
    resistor(MIDDLE, VCTRL, g4)
    source = np.zeros((5, 2))
    source[PUMP, 0] = 1.0
    if precharge_resistance is None:
        conductance[VCAL, VCAL] = 1.0
    else:
        tap, switch_pump, switch_c1 = precharge_resistance
        conductance[VCAL, VCAL] += 1 / tap
        source[VCAL, 1] = 1 / tap
        resistor(VCAL, PUMP, 1 / switch_pump)
        resistor(VCAL, C1TOP, 1 / switch_c1)
    capacitance = np.array([blocks.c1, blocks.c2, blocks.c3, blocks.c4, VCAL_NODE_CAP])
    return -conductance / capacitance[:, None], source / capacitance[:, None]


class FilterPropagator:
    """Exact solution of dx/dt = A x + B u for u held constant, in modal form.

    The RC network has real, distinct eigenvalues, one of them zero while the
    filter floats, where the forced term grows linearly in time.
    """

    def __init__(self, a, b):
        eigenvalues, vectors = np.linalg.eig(a)
        if np.max(np.abs(eigenvalues.imag)) > 1e-6 * np.max(np.abs(eigenvalues)):
            raise ModelError("filter matrix has complex modes")
        self.eigenvalues = eigenvalues.real
        # The floating filter's zero mode comes out as a tiny value of either sign.
        self.eigenvalues[np.abs(self.eigenvalues) < 1e-9 * np.max(np.abs(self.eigenvalues))] = 0.0
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.b = b
        self._rates = self.eigenvalues[:, None]
        self._zero = self.eigenvalues == 0
        self._floating = bool(self._zero.any())
        self._divisors = np.where(self._zero, 1.0, self.eigenvalues)[:, None]

    def _modal(self, times):
        t = np.asarray(times, dtype=float)
        product = self._rates * t
        decay = np.exp(product)
        forced = np.expm1(product) / self._divisors
        if self._floating:
            forced[self._zero] = t
        return decay, forced

    def states(self, x0, u, times):
        """State at each time after x0 (rows)."""
        decay, forced = self._modal(times)
        z0 = self.inverse @ x0
        zu = self.inverse @ (self.b @ u)
        return (self.vectors @ (decay * z0[:, None] + forced * zu[:, None])).T

    def node_and_end(self, x0, u, times, index):
        """One node's voltage at each time after x0, and the whole state at the last time."""
        decay, forced = self._modal(times)
        modes = decay * (self.inverse @ x0)[:, None] + forced * (self.inverse @ (self.b @ u))[:, None]
        return self.vectors[index] @ modes, self.vectors @ modes[:, -1]


# Oscillator and pump

class Oscillator:
    """Ring frequency against VCTRL in each band, from this corner's measured curve."""

    def __init__(self, blocks):
        self.grid = np.asarray(blocks.tuning_vctrl, dtype=float)
        self.curves = {band: PchipInterpolator(self.grid, np.asarray(hz), extrapolate=False)
                       for band, hz in blocks.tuning_hz.items()}
        self.slopes = {band: curve.derivative() for band, curve in self.curves.items()}
        self.scale = 1.0
        # Each edge of the loop model evaluates the curve a few hundred times in small arrays,
        # where call overhead outweighs the sum, so the pieces are summed here in plain
        # floats in scipy's own order, which gives the same values to the last bit.
        self._pieces = {band: [tuple(float(c) for c in column) for column in curve.c.T]
                        for band, curve in self.curves.items()}
        self._grid = [float(v) for v in self.grid]
        self._last_piece = self.grid.size - 2

    def _curve(self, band, v):
        """The measured curve inside the grid, as PchipInterpolator evaluates it."""
        pieces, grid, last = self._pieces[band], self._grid, self._last_piece
        values = []
        for x in np.ravel(v).tolist():
            index = min(max(bisect.bisect_right(grid, x) - 1, 0), last)
            c0, c1, c2, c3 = pieces[index]
            s = x - grid[index]
            power = s
            total = c3 + c2 * power
            power = power * s
            total = total + c1 * power
            power = power * s
            values.append(total + c0 * power)
        return np.array(values).reshape(np.shape(v))

    def frequency(self, band, vctrl):
        """Frequency in Hz; outside the measured grid the end slope continues, never below 1 MHz."""
        curve = self.curves[band]
        v = np.asarray(vctrl, dtype=float)
        low, high = self._grid[0], self._grid[-1]
        below, above = v.min() < low, v.max() > high
        f = self._curve(band, np.minimum(np.maximum(v, low), high) if below or above else v)
        if below:
            f = np.where(v < low, curve(low) + self.slopes[band](low) * (v - low), f)
        if above:
            f = np.where(v > high, curve(high) + self.slopes[band](high) * (v - high), f)
        f = np.maximum(f, 1e6)
        return f if self.scale == 1.0 else f * self.scale

    def gain(self, band, vctrl):
        """Kvco in Hz/V."""
        return float(self.slopes[band](np.clip(vctrl, self.grid[0], self.grid[-1])))

    def voltage_for(self, band, hz):
        """VCTRL at which the band runs at hz, or None outside the measured grid."""
        f = self.curves[band](self.grid)
        if not (min(f) <= hz <= max(f)):
            return None
        fine = np.linspace(self.grid[0], self.grid[-1], 2001)
        values = self.curves[band](fine)
        k = int(np.searchsorted(values, hz))
        k = min(max(k, 1), fine.size - 1)
        v0, v1, f0, f1 = fine[k - 1], fine[k], values[k - 1], values[k]
        return float(v0 + (hz - f0) / (f1 - f0) * (v1 - v0))


class Pump:
    """UP, DN and offset currents against the pump output voltage and the code."""

    def __init__(self, blocks):
        self.vdd = blocks.vdd
        self.grid = np.asarray(blocks.pump_vctrl, dtype=float)
        self.codes = np.array([0] + blocks.codes, dtype=float)
        self.tables = {}
        for name in ("up", "down", "offset"):
            table = getattr(blocks, f"pump_{name}")
            rows = [np.zeros(self.grid.size)] + [np.asarray(table[c], dtype=float) for c in blocks.codes]
            self.tables[name] = np.array(rows)
        self._rows = {}
        self._grid = [float(v) for v in self.grid]

    def current(self, name, code, vout):
        """Current of one path at a code, linear between measured codes and voltages."""
        # Bilinear, so the row at a code is interpolated once and kept
        row = self._rows.get((name, code))
        if row is None:
            table = self.tables[name]
            row = [float(np.interp(code, self.codes, column)) for column in table.T]
            self._rows[(name, code)] = row
        return interpolate(float(vout), self._grid, row) * self.compliance(name, vout)

    def compliance(self, name, vout):
        """Share of the current left outside the measured span.

        The tables hold the value of their last point beyond the span, which would let
        the source drive VCTRL above VDD. We taper the source to zero at VDD and the
        sinks to zero at VSS, a straight line from the span's ends.
        """
        low, high = self.grid[0], self.grid[-1]
        if name == "up" and vout > high:
            if vout >= self.vdd:
                return 0.0
            return (self.vdd - vout) / (self.vdd - high)
        if name != "up" and vout < low:
            return max(0.0, vout / low)
        return 1.0


def interpolate(x, xp, fp):
    """np.interp at one point in its own arithmetic, without the cost of an array call."""
    if x != x:
        return x
    if x > xp[-1]:
        return fp[-1]
    if x < xp[0]:
        return fp[0]
    j = bisect.bisect_right(xp, x) - 1
    if j >= len(xp) - 1 or xp[j] == x:
        return fp[j]
    slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
    value = slope * (x - xp[j]) + fp[j]
    if value != value:
        value = slope * (x - xp[j + 1]) + fp[j + 1]
        if value != value and fp[j] == fp[j + 1]:
            value = fp[j]
    return value


# Loop state

@dataclass
class Controls:
    band: int = 0
    code: int = 0
    offset_en: bool = False
    precharge_v: float = None
    offset_scale: int = 0


@dataclass
class LoopState:
    time: float = 0.0
    x: np.ndarray = None
    ring_phase: float = 0.0
    up: bool = False
    down: bool = False
    up_since: float = None
    down_since: float = None
    reset_at: float = None
    ref_index: int = 0
    controls: Controls = field(default_factory=Controls)
    ref_edges: list = field(default_factory=list)
    div_edges: list = field(default_factory=list)
    up_only: list = field(default_factory=list)


class LoopModel:
    """The loop, integrated exactly from one detector or divider edge to the next.

    REF rises at k / fref plus any phase step. The caller supplies each division
    ratio, as the modulator does at every DIV edge. The detector is a tri-state
    PFD whose reset follows the later edge by the measured reset width; the pump
    drives the filter with its measured UP, DN and offset currents at the pump
    output's voltage at the start of each interval; the ring's phase is the
    integral of f(VCTRL) over the measured curve of the chosen band; DIV rises
    the measured CKV-to-DIV delay after the ring's count ends.
    """

    def __init__(self, blocks: Blocks, vctrl=None):
        self.blocks = blocks
        self.tref = 1 / blocks.fref
        self.oscillator = Oscillator(blocks)
        self.pump = Pump(blocks)
        self.reset_width = blocks.reset_width
        self.div_delay = blocks.div_delay
        self.ref_offset = 0.0
        self.ref_offset_from = 0
        self._propagators = {}
        self.state = LoopState(x=np.zeros(5))
        self.count_start = None
        self.pending = None
        self.pending_target = None
        self.pending_count_end = None
        self.preset(sum(blocks.window) / 2 if vctrl is None else vctrl)

    # Set-up

    def preset(self, vctrl, c1top=None):
        """Every filter node at vctrl (C1's top at c1top if given)."""
        x = np.full(5, float(vctrl))
        if c1top is not None:
            x[C1TOP] = c1top
        self.state.x = x
        self._replan()

    def set_controls(self, band, code, offset_en, precharge_v=None, at=None, offset_scale=0):
        """Band, pump code, offset enable and precharge tap (None: loop closed), from time at.

        Without at, the change applies at the model's present time, which is the
        last DIV edge that next_div_edge() returned. With at, the model first runs
        on to that time. Returns the pending DIV edge's time, recomputed, or None.
        """
        if band not in self.oscillator.curves:
            raise ModelError(f"band {band} was not measured")
        if not 0 <= code <= 127:
            raise ModelError(f"pump code {code} outside 0 to 127")
        if at is not None:
            self._commit_to(at)
        if offset_scale not in self.blocks.offset_scale_ratio:
            raise ModelError(f"offset scale {offset_scale} was not measured")
        self.state.controls = Controls(band, int(code), bool(offset_en),
                                       None if precharge_v is None else float(precharge_v), offset_scale)
        return self._replan()

    def start_divider(self, at=None):
        """DIV starts counting ring cycles from time at (the clear's release)."""
        if at is not None:
            self._commit_to(at)
        self.count_start = self.state.ring_phase
        self.pending = None

    def stop_divider(self):
        self.count_start = None
        self.pending = None

    def step_reference(self, delay):
        """Every REF edge from the next one on comes delay seconds later."""
        self.ref_offset_from = self.state.ref_index
        self.ref_offset += delay
        return self._replan()

    def advance_to(self, t):
        """Run the model on to time t (never past a pending DIV edge's commitment)."""
        self._commit_to(t)
        return self._replan()

    # Divider

    def next_div_edge(self, n):
        """Time of the next DIV rising edge, n ring cycles after the last one."""
        if self.count_start is None:
            raise ModelError("the divider is stopped")
        if n < 1:
            raise ModelError(f"division ratio {n}")
        if self.pending is not None:
            self._adopt(self.pending)
            self.count_start = self.pending_target
        self.pending_target = self.count_start + n
        self.pending_count_end = None
        return self._replan()

    @property
    def time(self):
        return self.state.time

    @property
    def vctrl(self):
        return float(self.state.x[VCTRL])

    @property
    def c1top(self):
        return float(self.state.x[C1TOP])

    @property
    def ref_edges(self):
        return np.array(self.state.ref_edges)

    @property
    def div_edges(self):
        return np.array(self.state.div_edges)

    @property
    def up_only(self):
        """(REF time, UP-only width) of every detector cycle: DN's rise less UP's rise."""
        return np.array(self.state.up_only).reshape(-1, 2)

    def ref_time(self, k):
        return k * self.tref + (self.ref_offset if k >= self.ref_offset_from else 0.0)

    # Integration

    def _replan(self):
        """Recompute the pending DIV edge from the present state."""
        if self.count_start is None or self.pending_target is None:
            self.pending = None
            return None
        state = self._fork()
        # Once the ring has finished its count, only the divider's delay is left.
        if state.ring_phase >= self.pending_target and self.pending_count_end is not None:
            count_end = self.pending_count_end
        else:
            self._run(state, until_phase=self.pending_target)
            count_end = state.time
        self.pending_count_end = count_end
        self._run(state, until_time=count_end + self.div_delay)
        state.div_edges.append(state.time)
        self._detector_edge(state, "div")
        self.pending = state
        return state.time

    def _fork(self):
        """A copy of the present state that keeps only the records it makes itself."""
        state = copy.copy(self.state)
        state.x = self.state.x.copy()
        state.ref_edges, state.div_edges, state.up_only = [], [], []
        return state

    def _adopt(self, pending):
        records = self.state
        for name in ("ref_edges", "div_edges", "up_only"):
            getattr(records, name).extend(getattr(pending, name))
            setattr(pending, name, getattr(records, name))
        self.state = pending

    def _commit_to(self, t):
        if self.pending is not None and t > self.pending.time:
            raise ModelError(f"time {t:.6e} lies beyond the pending DIV edge at {self.pending.time:.6e}")
        if t < self.state.time - 1e-15:
            raise ModelError(f"time {t:.6e} lies before the model's present {self.state.time:.6e}")
        self._run(self.state, until_time=t)

    def _propagator(self, controls):
        key = None
        if controls.precharge_v is not None:
            key = self._precharge_path(controls.precharge_v)
        if key not in self._propagators:
            self._propagators[key] = FilterPropagator(*filter_matrices(self.blocks, key))
        return self._propagators[key]

    def _precharge_path(self, tap_v):
        taps = self.blocks.vcal_taps
        name = min(taps, key=lambda k: abs(taps[k] - tap_v))
        resistance = self.blocks.vcal_resistance[name]
        return tuple(resistance)

    def _pump_current(self, state):
        controls = state.controls
        if controls.precharge_v is not None or controls.code == 0:
            return 0.0
        v = state.x[PUMP]
        current = 0.0
        if state.up:
            current += self.pump.current("up", controls.code, v)
        if state.down:
            current -= self.pump.current("down", controls.code, v)
        if controls.offset_en:
            current -= (self.pump.current("offset", controls.code, v)
                        * self.blocks.offset_scale_ratio[controls.offset_scale])
        return current

    def _next_event(self, state):
        ref = self.ref_time(state.ref_index)
        if state.reset_at is not None and state.reset_at <= ref:
            return state.reset_at, "reset"
        return ref, "ref"

    def _detector_edge(self, state, which):
        t = state.time
        if which == "ref":
            state.ref_edges.append(t)
        if state.reset_at is not None:
            return
        if which == "ref":
            if not state.up:
                state.up, state.up_since = True, t
                if state.down:
                    state.up_only.append((t, state.down_since - t))
        else:
            if not state.down:
                state.down, state.down_since = True, t
                if state.up:
                    state.up_only.append((state.up_since, t - state.up_since))
        if state.up and state.down:
            state.reset_at = t + self.reset_width

    def _run(self, state, until_time=None, until_phase=None):
        """Integrate interval by interval to a time, or until the ring reaches a phase."""
        limit = state.time + 1e-3
        while True:
            event_time, event = self._next_event(state)
            end = event_time if until_time is None else min(event_time, until_time)
            if self._interval(state, end, until_phase):
                return
            if event_time > end:
                return
            if event == "ref":
                state.ref_index += 1
                self._detector_edge(state, "ref")
            else:
                state.up = state.down = False
                state.reset_at = None
            if state.time > limit:
                raise ModelError("the ring does not reach its count within 1 ms")

    def _interval(self, state, end, until_phase):
        """Hold the pump current from state.time to end; stop early at the ring phase."""
        span = end - state.time
        if span <= 0:
            return False
        controls = state.controls
        u = np.array([self._pump_current(state),
                      controls.precharge_v if controls.precharge_v is not None else 0.0])
        propagator = self._propagator(controls)
        steps = max(2, int(math.ceil(span / QUADRATURE_STEP)))
        # np.linspace's own arithmetic without its call overhead
        times = np.arange(steps + 1) * (span / steps)
        times[-1] = span
        vctrl, x_end = propagator.node_and_end(state.x, u, times, VCTRL)
        f = self.oscillator.frequency(controls.band, vctrl)
        # np.diff and the leading zero of the running sum, without their call overhead
        running = np.cumsum((f[1:] + f[:-1]) / 2 * (times[1:] - times[:-1]))
        if until_phase is not None and state.ring_phase + running[-1] >= until_phase:
            phase = np.concatenate(([0.0], running))
            need = until_phase - state.ring_phase
            k = int(np.searchsorted(phase, need))
            k = min(max(k, 1), steps)
            slope_start, slope_end = f[k - 1], f[k]
            tau = _time_for_phase(need - phase[k - 1], times[k] - times[k - 1], slope_start, slope_end)
            t = times[k - 1] + tau
            state.x = propagator.states(state.x, u, [t])[0]
            state.time += t
            state.ring_phase = until_phase
            return True
        state.x = x_end
        state.ring_phase += running[-1]
        state.time = end
        return False


@dataclass
class StepResult:
    peak: float
    settling_time: float
    final: float
    initial: float
    ref_edges: np.ndarray
    errors: np.ndarray


def step_response(blocks, band, code, step=5e-9, ratio=20, vctrl=None, offset_en=True,
                  settle_band=0.25e-9, lock_cycles=300, record_cycles=400):
    """The locked loop's answer to a REF phase step at an integer ratio.

    The loop starts at the band's lock voltage (or vctrl), runs lock_cycles REF
    cycles and must then hold a steady lag; REF then moves by step (positive:
    later, so DIV leads). Errors are DIV less REF for each REF edge from the moved
    one on. A phase step leaves a type-2 loop at the lag it held before, so peak
    and settling are judged against that lag, and settling runs from the moved
    REF edge. final is the mean of the record's last ten errors.
    """
    model = LoopModel(blocks)
    if vctrl is None:
        vctrl = model.oscillator.voltage_for(band, ratio * blocks.fref)
        if vctrl is None:
            raise ModelError(f"band {band} does not reach {ratio * blocks.fref / 1e9:.3f} GHz")
    model.preset(vctrl)
    model.set_controls(band, code, offset_en)
    model.start_divider(at=0.0)
    model.next_div_edge(ratio)
    _run_cycles(model, ratio, lock_cycles)

    lags = _lags(model, lock_cycles - 40, lock_cycles)
    if np.ptp(lags) > 0.05e-9:
        raise ModelError(f"the loop is not locked before the step (lag spread {np.ptp(lags) * 1e9:.3f} ns)")
    initial = float(lags.mean())
    step_index = model.state.ref_index
    model.step_reference(step)
    _run_cycles(model, ratio, record_cycles)

    ref = np.array([model.ref_time(k) for k in range(step_index, step_index + record_cycles)])
    errors = _lags(model, step_index, step_index + record_cycles)
    response = step_figures(errors, ref, ref[0], settle_band, final=initial)
    return StepResult(response.peak, response.settling_time, float(errors[-10:].mean()), initial,
                      ref, errors)


def _run_cycles(model, ratio, cycles):
    end = model.ref_time(model.state.ref_index + cycles)
    while model.pending.time < end:
        model.next_div_edge(ratio)


def _lags(model, first, last):
    """DIV less REF for REF edges first to last - 1, each taking the DIV edge nearest it."""
    div = model.div_edges
    if model.pending is not None:
        div = np.append(div, model.pending.time)
    ref = np.array([model.ref_time(k) for k in range(first, last)])
    k = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    nearest = np.where(np.abs(div[k - 1] - ref) < np.abs(div[k] - ref), div[k - 1], div[k])
    return nearest - ref


def _time_for_phase(phase, step, f0, f1):
    """Time into a step at which the phase, with f linear from f0 to f1, reaches phase."""
    slope = (f1 - f0) / step
    if abs(slope) * step < 1e-9 * f0:
        return phase / f0
    root = f0 * f0 + 2 * slope * phase
    return (math.sqrt(max(root, 0.0)) - f0) / slope
