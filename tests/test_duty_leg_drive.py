import importlib
import math
import re
import sys

import pytest

from benches.kit import run_ngspice

VDD = 1.8


@pytest.fixture(scope="module")
def duty(tmp_path_factory):
    patch = pytest.MonkeyPatch()
    folder = tmp_path_factory.mktemp("duty")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        patch.setenv(name, str(folder))
    patch.setenv("SIGNOFF_VDD", str(VDD))
    sys.modules.pop("benches.duty", None)
    yield importlib.import_module("benches.duty")
    sys.modules.pop("benches.duty", None)
    patch.undo()


def held_line(duty, tmp_path, corner, level, analysis, probe="dc 1u"):
    deck = "\n".join([
        "held leg line",
        f"Vsource source 0 {VDD * level}",
        *duty.leg_drivers(["leg"], ["source"], corner, VDD),
        f"Iprobe leg 0 {probe}",
        ".control", "set num_threads=1", analysis, ".endc", ".end", ""])
    log, _ = run_ngspice(tmp_path, f"{corner}_{level}", deck)
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log)}


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("level,side", [(0, "low"), (1, "high")])
def test_held_line_has_its_device_resistance(duty, tmp_path, corner, level, side):
    ohms, _ = duty.LEG_DRIVE[corner][side]
    values = held_line(duty, tmp_path, corner, level, "op\nlet volts = v(leg)\nprint volts")
    assert values["volts"] == pytest.approx(VDD * level - ohms * 1e-6, abs=1e-6 * ohms * 1e-3)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("level,side", [(0, "low"), (1, "high")])
def test_held_line_has_its_cell_capacitance(duty, tmp_path, corner, level, side):
    # The level-dependent part of the capacitance is a ddt() term, which ngspice's ac analysis leaves out,
    # so the time constant is read from a current step in a transient run.
    ohms, femtofarads = duty.LEG_DRIVE[corner][side]
    tau = ohms * femtofarads * 1e-15
    drop = ohms * 1e-6 * (1 - math.exp(-1))
    values = held_line(duty, tmp_path, corner, level,
                       f"tran {tau / 2000:.4e} {5 * tau:.4e}\n"
                       f"meas tran crossing when v(leg)={VDD * level - drop:.9e}\nprint crossing",
                       probe="PWL(0 0 1e-18 1u)")
    assert values["crossing"] == pytest.approx(tau, rel=1e-2)


def test_unknown_corner_is_refused(duty):
    with pytest.raises(ValueError):
        duty.leg_drivers(["leg"], ["source"], "hot", VDD)
