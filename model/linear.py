"""Small-signal loop gain, unity-gain frequency and phase margin from the block figures."""

import math

import numpy as np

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
