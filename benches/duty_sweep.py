#!/usr/bin/env python3
"""Open-loop trim sweep of the duty corrector at one corner."""
import concurrent.futures
import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from benches.duty import LEGS, leg_drivers, leg_levels  # noqa: E402
from benches.kit import run_deck as run_ngspice  # noqa: E402
from measure.duty import duty_from_edges  # noqa: E402

ROOT = os.getcwd()
RUN_DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "?")
WORKERS = int(os.environ.get("DUTY_SWEEP_WORKERS", max(1, min(8, os.cpu_count() or 1))))

FREQUENCIES = {"600mhz": 600e6, "400mhz": 400e6}
INPUT_DUTIES = (42.0, 58.0)
SWEEP_CODES = (0, 32, 64, 96, 127)
EDGE = 40e-12
CYCLES_SETTLE = 8
CYCLES_MEASURED = 4


class SimulationError(Exception):
    pass


def run_deck(name, text, keys):
    folder = os.path.join(RUN_DIR, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as deck:
        deck.write(text)
    returncode, log, _ = run_ngspice(os.path.join(folder, "run.sp"))
    values = {}
    for key, number in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        values[key.lower()] = float(number)
    missing = [key for key in keys if key not in values]
    # a failed measure prints no value, so any missing key fails the run
    if returncode != 0 or missing:
        raise SimulationError(f"{name}: missing {missing} (exit {returncode}), see {folder}/run.log")
    return values


def deck_head(title):
    return "\n".join([
        title,
        f".include {HEADER}",
        f".include {NETLIST}",
        f".include {ROOT}/circuits/duty_corrector.spice",
        ".options method=trap",
        "",
    ])


def clock_source(period, duty):
    # The kit inverter between the source and CK2 inverts, so the source pulse is the low time.
    low = (1 - duty / 100) * period
    return "\n".join([
        f"Vsource source 0 PULSE(0 {VDD} 0 {EDGE} {EDGE} {low - EDGE} {period})",
        "Xsource source 0 0 vdd_source vdd_source ck2 sky130_fd_sc_hd__inv_1",
        "Vdd_source vdd_source 0 {}".format(VDD),
        "Xbuffer ck2 ckb ckbn vdd_buffer 0 clock_buffer",
        "Vdd_buffer vdd_buffer 0 {}".format(VDD),
        "Cwire_ck2 ck2 0 2f",
    ])


def trim_inputs(code):
    # each leg through the duty bench's stand-in for the logic's output cell, because the driver's output
    # resistance moves the duty at a code by up to 0.13%
    sources = ["vdd_source" if level else "0" for level in leg_levels(code)]
    return "\n".join(leg_drivers(LEGS, sources, CORNER, VDD))


def comparator_clock(period):
    return "\n".join([
        f"Vcompare compare_n 0 PULSE({VDD} 0 {period / 2} 100p 100p {period / 2 - 100e-12} {period})",
        "Xcompare compare_n 0 0 vdd_source vdd_source cmp_clk sky130_fd_sc_hd__inv_1",
    ])


def corrector(code):
    return "\n".join([
        trim_inputs(code),
        comparator_clock(20e-9),
        f"Xcorrector ckb ckbn {' '.join(LEGS)} cmp_clk clk_out duty_hi vdd_corrector 0 duty_corrector",
        f"Vdd_corrector vdd_corrector 0 {VDD}",
        "Cconverter clk_out 0 200f",
    ])


def edge_measures(node, label, first):
    lines = []
    for n in range(CYCLES_MEASURED + 1):
        lines.append(f"meas tran {label}_rise{n} when v({node})={VDD / 2} rise={first + n}")
        lines.append(f"meas tran {label}_fall{n} when v({node})={VDD / 2} fall={first + n}")
    return lines


def duty_from(values, label):
    rises = [values[f"{label}_rise{n}"] for n in range(CYCLES_MEASURED + 1)]
    falls = [values[f"{label}_fall{n}"] for n in range(CYCLES_MEASURED + 1)]
    return duty_from_edges(rises, falls), (rises[-1] - rises[0]) / CYCLES_MEASURED


def edge_keys(label):
    return [f"{label}_{edge}{n}" for n in range(CYCLES_MEASURED + 1) for edge in ("rise", "fall")]


def sweep_deck(period, source_duty, code):
    stop = (CYCLES_SETTLE + CYCLES_MEASURED + 3) * period
    control = [".control", "set num_threads=1", f"tran {period / 100} {stop}"]
    control += edge_measures("ckb", "input", CYCLES_SETTLE)
    control += edge_measures("clk_out", "output", CYCLES_SETTLE)
    control += [f"meas tran output_level avg v(clk_out) from={CYCLES_SETTLE * period} to={(CYCLES_SETTLE + CYCLES_MEASURED) * period}",
                f"meas tran supply_corrector avg i(Vdd_corrector) from={CYCLES_SETTLE * period} to={(CYCLES_SETTLE + CYCLES_MEASURED) * period}",
                f"meas tran supply_buffer avg i(Vdd_buffer) from={CYCLES_SETTLE * period} to={(CYCLES_SETTLE + CYCLES_MEASURED) * period}",
                ".endc", ".end", ""]
    return "\n".join([deck_head("duty sweep run"), clock_source(period, source_duty),
                      corrector(code)] + control)


def sweep_keys():
    return edge_keys("input") + ["output_level", "supply_corrector", "supply_buffer"]


def duty_or_stuck(values, label):
    # At an extreme code the trim can swallow the pulse, and the output then sits at a rail.
    if all(key in values for key in edge_keys(label)):
        return duty_from(values, label)[0], False
    level = values[f"{label}_level"] / VDD
    if level < 0.1:
        return 0.0, True
    if level > 0.9:
        return 100.0, True
    raise SimulationError(f"{label} has no clean edges and sits at {level:.2f} of the supply")


def calibrate_source(name, period, target):
    # The source chain shifts the duty by a nearly fixed amount, so two corrections settle it.
    source_duty = target
    for attempt in range(3):
        values = run_deck(f"{name}_calibrate{attempt}", sweep_deck(period, source_duty, 64), sweep_keys())
        measured, _ = duty_from(values, "input")
        if abs(measured - target) < 0.05:
            break
        source_duty += target - measured
    return source_duty, measured


def sweep_point(name, period, source_duty, code):
    values = run_deck(name, sweep_deck(period, source_duty, code), sweep_keys())
    output, lost = duty_or_stuck(values, "output")
    return {"output": output, "lost": lost,
            "corrector_mw": -values["supply_corrector"] * VDD * 1e3,
            "buffer_mw": -values["supply_buffer"] * VDD * 1e3}


def find_crossing(case, source_duty, points):
    # Walk from the interpolated code to the pair of codes that brackets 50%, at most six runs.
    label, frequency, duty = case
    below = [(c, d) for c, d in points if d <= 50]
    above = [(c, d) for c, d in points if d >= 50]
    if not below or not above:
        return None, None
    (c0, d0), (c1, d1) = max(below), min(above)
    slope = (d1 - d0) / (c1 - c0)
    code = min(126, max(0, int(math.floor(c0 + (50 - d0) / slope))))
    results = {}
    for attempt in range(6):
        for candidate in (code, code + 1):
            if candidate not in results:
                results[candidate] = sweep_point(f"{label}_in{duty:.0f}_code{candidate}", 1 / frequency,
                                                 source_duty, candidate)
        low, high = results[code]["output"], results[code + 1]["output"]
        if low <= 50 <= high or high <= 50 <= low:
            return code, (results[code], results[code + 1])
        step = 1 if max(low, high) < 50 else -1
        code = min(126, max(0, code + step * max(1, int(round(abs(50 - low) / slope)))))
    return code, (results[code], results[code + 1])


def decision_deck(period, source_duty, code):
    # Preset the sensor nodes to mid-rail to skip the start-up charge of the filters.
    stop = 200e-9
    lines = [deck_head("duty comparator decision run"), clock_source(period, source_duty), corrector(code),
             ".ic v(xcorrector.average)={0} v(xcorrector.average_n)={0} v(xcorrector.xsensor.clock_1)={0} "
             "v(xcorrector.xsensor.clock_2)={0} v(xcorrector.xsensor.reference_1)={0} "
             "v(xcorrector.xsensor.reference_2)={0} v(xcorrector.xsensor.half)={0}".format(VDD / 2),
             ".control", "set num_threads=1", f"tran {period / 50} {stop}"]
    lines += edge_measures("clk_out", "output", int(150e-9 / period))
    lines += [f"meas tran decision find v(duty_hi) at={stop - 5e-9}",
              f"meas tran average avg v(xcorrector.average) from={stop - 40e-9} to={stop}",
              f"meas tran average_n avg v(xcorrector.average_n) from={stop - 40e-9} to={stop}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck():
    # A slow differential ramp through the sensor's own source resistance, one decision every 20 ns.
    span = 0.02
    stop = 2e-6
    lines = ["duty comparator offset run", f".include {HEADER}", f".include {NETLIST}", ".options method=trap",
             f"Vcommon common 0 {VDD / 2}",
             f"Bramp_p ramp_p 0 V = v(common) + {span / 2} * (time / {stop} - 0.5)",
             f"Bramp_n ramp_n 0 V = v(common) - {span / 2} * (time / {stop} - 0.5)",
             "Rsource_p ramp_p average 15k",
             "Rsource_n ramp_n average_n 15k",
             "Cfilter_p average 0 60f",
             "Cfilter_n average_n 0 60f",
             comparator_clock(20e-9),
             f"Vdd_source vdd_source 0 {VDD}",
             "Xcomparator average average_n cmp_clk duty_hi vdd_source 0 duty_comparator",
             ".control", "set num_threads=1", f"tran 50p {stop}",
             f"meas tran flip when v(duty_hi)={VDD / 2} rise=1",
             ".endc", ".end", ""]
    return "\n".join(lines), span, stop


def main():
    os.makedirs(RUN_DIR, exist_ok=True)
    figures = []
    failures = 0

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # input calibration
        cases = [(label, frequency, duty) for label, frequency in FREQUENCIES.items() for duty in INPUT_DUTIES]
        calibrations = {case: pool.submit(calibrate_source, f"{case[0]}_in{case[2]:.0f}", 1 / case[1], case[2])
                        for case in cases}
        sources = {case: future.result() for case, future in calibrations.items()}

        # code sweep
        jobs = {}
        for case in cases:
            label, frequency, duty = case
            for code in SWEEP_CODES:
                name = f"{label}_in{duty:.0f}_code{code}"
                jobs[(case, code)] = pool.submit(sweep_point, name, 1 / frequency, sources[case][0], code)
        sweep = {key: future.result() for key, future in jobs.items()}

        # step near the correcting code
        search_jobs = {}
        for case in cases:
            search_jobs[case] = pool.submit(find_crossing, case, sources[case][0],
                                            [(code, sweep[(case, code)]["output"]) for code in SWEEP_CODES])
        crossing, steps = {}, {}
        for case, future in search_jobs.items():
            crossing[case], found = future.result()
            if found:
                steps[(case, 0)], steps[(case, 1)] = found

        # comparator decisions at 49% and 51%
        decision_jobs = {}
        case = ("600mhz", 600e6, 42.0)
        if crossing[case] is not None:
            # The local step can be near zero at a segment boundary, so use the sweep's mean slope.
            points = [(code, sweep[(case, code)]["output"]) for code in SWEEP_CODES]
            per_code = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
            for target in (49.0, 51.0):
                code = crossing[case] + int(round((target - steps[(case, 0)]["output"]) / per_code))
                code = min(127, max(0, code))
                decision_jobs[target] = (code, pool.submit(
                    run_deck, f"decision_{target:.0f}", decision_deck(1 / 600e6, sources[case][0], code),
                    edge_keys("output") + ["decision", "average", "average_n"]))
        offset_text, span, stop = offset_deck()
        offset_job = pool.submit(run_deck, "offset", offset_text, ["flip"])
        decisions = {target: (code, job.result()) for target, (code, job) in decision_jobs.items()}
        offset = offset_job.result()

    for case in cases:
        label, frequency, duty = case
        tag = f"{label}_in{duty:.0f}"
        figures.append((f"{tag}_input_pct", sources[case][1]))
        for code in SWEEP_CODES:
            figures.append((f"{tag}_code{code}_pct", sweep[(case, code)]["output"]))
        low = min(sweep[(case, code)]["output"] for code in SWEEP_CODES)
        high = max(sweep[(case, code)]["output"] for code in SWEEP_CODES)
        covered = 1 if low <= 50 <= high else 0
        failures += 1 - covered
        figures.append((f"{tag}_covered", covered))
        if crossing[case] is not None:
            first, second = steps[(case, 0)], steps[(case, 1)]
            step_ps = (second["output"] - first["output"]) / 100 / frequency * 1e12
            best = min((first, second), key=lambda point: abs(point["output"] - 50))
            figures.append((f"{tag}_crossing_code", crossing[case]))
            figures.append((f"{tag}_step_ps", step_ps))
            figures.append((f"{tag}_best_error_pct", abs(best["output"] - 50)))
    figures.append(("clock_lost_points", sum(1 for point in sweep.values() if point["lost"])))
    point = sweep[(("600mhz", 600e6, 42.0), 64)]
    figures.append(("corrector_power_mw", point["corrector_mw"]))
    figures.append(("buffer_power_mw", point["buffer_mw"]))
    for target, (code, values) in sorted(decisions.items()):
        duty, _ = duty_from(values, "output")
        decision = 1 if values["decision"] > VDD / 2 else 0
        expected = 1 if target > 50 else 0
        failures += int(decision != expected)
        figures.append((f"decision_{target:.0f}_code", code))
        figures.append((f"decision_{target:.0f}_duty_pct", duty))
        figures.append((f"decision_{target:.0f}_difference_mv", (values["average"] - values["average_n"]) * 1e3))
        figures.append((f"decision_{target:.0f}", decision))
    # the source filter and the comparator's gate lag the ramp by about 5 ns
    figures.append(("comparator_offset_mv", span * ((offset["flip"] - 5e-9) / stop - 0.5) * 1e3))

    for name, value in figures:
        print(f"{name} = {value:.4g}")
    print(f"sweep_failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, KeyError, StopIteration, ZeroDivisionError) as error:
        print(f"duty_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
