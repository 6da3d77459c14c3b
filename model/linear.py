"""Small-signal loop gain, unity-gain frequency and phase margin from the block figures."""

import math

import numpy as np

from model.control import count_differences, forced_gain_taps, pump_code
from model.loop import C1TOP, MIDDLE, PUMP, VCTRL


def filter_impedance(blocks, frequency):
    """Transimpedance from the pump's output current to VCTRL, in ohms (complex)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g1, g3, g4 = 1 / blocks.r1, 1 / blocks.r3, 1 / blocks.r4
    conductance = np.array([
        [g1, -g1, 0, 0],
        [-g1, g1 + g3, -g3, 0],
        [0, -g3, g3 + g4, -g4],
        [0, 0, -g4, g4],
    ])
    capacitance = np.diag([blocks.c1, blocks.c2, blocks.c3, blocks.c4])
    order = [C1TOP, PUMP, MIDDLE, VCTRL]
    pump, out = order.index(PUMP), order.index(VCTRL)
    result = []
    for value in np.atleast_1d(s):
        admittance = conductance + value * capacitance
        excitation = np.zeros(4, dtype=complex)
        excitation[pump] = 1.0
        result.append(np.linalg.solve(admittance, excitation)[out])
    result = np.array(result)
    return result if np.ndim(frequency) else result[0]


def open_loop_gain(blocks, icp, kvco, n, frequency):
    """Icp Z(s) Kvco / (N s) with the detector's half-period delay; Kvco in Hz/V."""
    f = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * f
    delay = np.exp(-s / (2 * blocks.fref))
    return icp * filter_impedance(blocks, f) * kvco / (n * s) * delay


def margins(blocks, icp, kvco, n):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    low, high = 1e3, blocks.fref / 2
    if abs(open_loop_gain(blocks, icp, kvco, n, high)) >= 1:
        raise ValueError("the loop gain stays above one up to half the reference")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop_gain(blocks, icp, kvco, n, middle)) > 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    margin = math.degrees(np.angle(-open_loop_gain(blocks, icp, kvco, n, ugf)))
    return ugf, margin


def forced_band_margins(blocks, model, points):
    """(bandwidth, margin, band, mean N, code, Kvco, Icp) at each lock point (band, VCTRL, mean N) with
    that band forced, over every tap pair and count difference its gain count can take."""
    rows = []
    for band, v, mean in points:
        kvco = model.oscillator.gain(band, v)
        for tap_low, tap_high in forced_gain_taps(model.oscillator, band, mean, blocks.vcal_taps, blocks.fref):
            for difference in count_differences(model.oscillator, band, tap_low, tap_high, blocks.fref):
                code = pump_code(mean, difference)
                icp = model.pump.current("up", code, v)
                ugf, pm = margins(blocks, icp, kvco, mean)
                rows.append((ugf, pm, band, mean, code, kvco, icp))
    return rows
