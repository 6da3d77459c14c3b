"""Measured block figures of one corner, as the loop model takes them."""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np


class BlocksError(ValueError):
    """Block figures that are missing, garbled or out of their physical range."""


@dataclass
class Blocks:
    corner: str
    vdd: float
    fref: float

    # Oscillator: frequency (Hz) against VCTRL (V) for every band, and the control window
    window: tuple
    tuning_vctrl: list
    tuning_hz: dict

    # Pump: currents (A, positive) against the pump's output voltage at each measured code
    pump_vctrl: list
    pump_up: dict
    pump_down: dict
    pump_offset: dict

    # Filter, C4 with the follower's gate
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    r4: float
    c4: float
    follower_gate: float

    # Detector and divider
    reset_width: float
    div_delay: float

    # Calibration taps: open-circuit voltage and source resistance, by tap name
    vcal_taps: dict
    vcal_resistance: dict

    # Offset sink at each OFFSET_SCALE setting, relative to setting 0
    offset_scale_ratio: dict = field(default_factory=lambda: {0: 1.0})

    # Where each figure came from
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.window = tuple(float(v) for v in self.window)
        self.offset_scale_ratio = {int(k): float(v) for k, v in self.offset_scale_ratio.items()}
        self.tuning_hz = {int(band): [float(f) for f in curve] for band, curve in self.tuning_hz.items()}
        for name in ("pump_up", "pump_down", "pump_offset"):
            table = getattr(self, name)
            setattr(self, name, {int(code): [float(i) for i in row] for code, row in table.items()})
        self.check()

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise BlocksError(f"{item.name} is not finite")
        for name in ("r1", "c1", "c2", "r3", "c3", "r4", "c4", "reset_width", "fref", "vdd"):
            if getattr(self, name) <= 0:
                raise BlocksError(f"{name} must be positive")
        if self.follower_gate < 0 or self.follower_gate > self.c4:
            raise BlocksError("the follower's gate must be part of C4")
        low, high = self.window
        if not low < high:
            raise BlocksError(f"control window {self.window} is empty")
        grid = np.asarray(self.tuning_vctrl, dtype=float)
        if grid.size < 3 or np.any(np.diff(grid) <= 0):
            raise BlocksError("tuning_vctrl must hold at least three increasing voltages")
        if not self.tuning_hz:
            raise BlocksError("no tuning curve")
        for band, curve in self.tuning_hz.items():
            if len(curve) != grid.size or min(curve) <= 0:
                raise BlocksError(f"band {band}: tuning curve does not match its VCTRL grid")
        pump_grid = np.asarray(self.pump_vctrl, dtype=float)
        if pump_grid.size < 2 or np.any(np.diff(pump_grid) <= 0):
            raise BlocksError("pump_vctrl must hold at least two increasing voltages")
        for name in ("pump_up", "pump_down", "pump_offset"):
            table = getattr(self, name)
            if not table:
                raise BlocksError(f"{name} is empty")
            for code, row in table.items():
                if len(row) != pump_grid.size or min(row) < 0:
                    raise BlocksError(f"{name} code {code}: bad row")
        if set(self.vcal_taps) != set(self.vcal_resistance):
            raise BlocksError("every VCAL tap needs its source resistance")

    # JSON round trip

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise BlocksError(f"block figures are not JSON: {error}") from None
        names = {item.name for item in fields(cls)}
        missing = names - set(data) - {"sources", "offset_scale_ratio"}
        if missing:
            raise BlocksError(f"block figures lack {sorted(missing)}")
        unknown = set(data) - names
        if unknown:
            raise BlocksError(f"unknown block figures {sorted(unknown)}")
        return cls(**data)

    def save(self, path):
        Path(path).write_text(self.to_json())

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise BlocksError(f"{path}: no such file")
        return cls.from_json(path.read_text())

    # Views the model uses

    @property
    def bands(self):
        return sorted(self.tuning_hz)

    @property
    def codes(self):
        return sorted(self.pump_up)
