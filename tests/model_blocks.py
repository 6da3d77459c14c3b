"""Block figures with known answers for the model's tests."""

import numpy as np

from model.blocks import Blocks

KVCO = 2.5e9
ICP = 13e-6


def ideal_blocks(kvco=KVCO, icp=ICP, offset_ratio=0.25, mismatch=0.0, bands=(0, 1, 2)):
    """Linear ring curves, a flat pump proportional to its code, the plan's filter."""
    vctrl = np.linspace(1.1, 1.6, 11)
    tuning = {band: list((1.0e9 + kvco * (vctrl - 1.35)) * (1 - 0.04 * band)) for band in bands}
    pump_v = [0.9, 1.2, 1.5, 1.8]
    unit = icp / 26
    codes = (8, 26, 64, 127)
    return Blocks(
        corner="ideal", vdd=1.8, fref=50e6, window=(1.15, 1.55),
        tuning_vctrl=list(vctrl), tuning_hz=tuning,
        pump_vctrl=pump_v,
        pump_up={c: [c * unit] * 4 for c in codes},
        pump_down={c: [c * unit * (1 + mismatch)] * 4 for c in codes},
        pump_offset={c: [c * unit * offset_ratio] * 4 for c in codes},
        r1=3.7e3, c1=250e-12, c2=7e-12, r3=7.4e3, c3=1.2e-12, r4=7.4e3, c4=1.6e-12,
        follower_gate=1.2e-12, reset_width=0.3e-9, div_delay=0.4e-9,
        vcal_taps={"mid": 1.35, "low": 1.2, "high": 1.5},
        vcal_resistance={"mid": [600.0, 200.0, 100.0], "low": [600.0, 200.0, 100.0],
                         "high": [600.0, 200.0, 100.0]},
    )
