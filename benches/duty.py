#!/usr/bin/env python3
"""Duty corrector closed through duty_trim_counter in d_cosim, at one corner or mismatch sample."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from benches import kit
from benches.kit import standard_cells
from measure.duty import DutyError, duty_cycle, ramp_offset, trim_run_figures, worst_case
from measure.waveform import WaveformError, load_waveform

ROOT = Path.cwd()
RUN_DIR = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "?")

CASES = [(600e6, 42.0), (600e6, 58.0), (400e6, 42.0), (400e6, 58.0)]
# Mismatch moves the comparator's and the divider's offsets, which are the same share of duty at either
# frequency, so a sample runs one case only: 600 MHz from 58%. 400 MHz from 42% would take two thirds of
# the time points a ns, but its trim ended on steps of 0.27% of duty at tt and 0.31 and 0.36% in samples 1
# and 2 (6.7, 7.9 and 9.1 ps), where this case ended on 0.42, 0.40 and 0.42% (7.1, 6.7 and 7.0 ps), so it
# would judge duty_mismatch on smaller steps.
SAMPLE_CASE = (600e6, 58.0)
EDGE = 40e-12
# At 50 steps a cycle a fixed-code duty came out up to 0.5% off the value at 200 steps, at 100 steps 0.15%.
STEPS_PER_CYCLE = 100
COMPARE_PERIOD = 80e-9
COMPARE_HIGH = 20e-9
# 80 ns is a whole number of clock periods at both frequencies, so decisions placed on a clock edge put
# the two sources' breakpoints femtoseconds apart, and one mismatch sample's trapezoidal steps diverged
# there. The decision clock runs 0.3 ns after the clock source's edges.
FIRST_DECISION = 20.3e-9
MOST_STEPS = 20
CALIBRATION_CYCLES = 6
BRIDGE_DELAY = "10p"
# The run goes on after settled through two re-arm spans of the counter and one decision more, so a trim
# that re-arms and steps moves CLK_OUT's edge inside the run, and ends 2 ns after the last of them steps,
# when the trim bits hold its code. The chain samples settled on the decisions' rising edges, because on
# the falling edge it would race the counter's own step.
REARM_DECISIONS = int(re.search(r"parameter int REARM_DECISIONS = (\d+)",
                                (ROOT / "logic/duty_trim_counter.sv").read_text()).group(1))
STRETCH = 2 * REARM_DECISIONS + 1
LATE_DELAY = f"{(COMPARE_HIGH + 2e-9) * 1e9:.1f}n"
OFFSET_SPAN = 0.012
OFFSET_STOP = 3e-6
TRACES = ["v(ckb)", "v(clk_out)", "v(cmp_clk)", "v(settled)", "v(duty_hi)",
          "v(xcorrector.average)", "v(xcorrector.average_n)"] + \
    [f"v(trim{bit})" for bit in range(7)]
# The counter's outputs in port order: the code, the complements of the coarse thermometer lines and settled.
# The fine legs take the code's low bits.
COUNTER_OUTPUTS = [f"trim{bit}" for bit in range(6, -1, -1)] + [f"therm{k}n" for k in range(7, 0, -1)] + ["settled"]
LEGS = [f"therm{k}n" for k in range(7, 0, -1)] + [f"fine{bit}" for bit in range(3, -1, -1)]
LEG_SOURCES = [f"therm{k}n" for k in range(7, 0, -1)] + [f"trim{bit}" for bit in range(3, -1, -1)]


def leg_levels(code):
    """Leg lines of a trim code as synth_control drives them: coarse lines 7 to 1 (each low from its
    coarse code up), then the fine bits 3 to 0."""
    coarse = [0 if code >> 4 >= k else 1 for k in range(7, 0, -1)]
    fine = [(code >> bit) & 1 for bit in range(3, -1, -1)]
    return coarse + fine


REVERSAL = re.compile(r"(?m)^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!\n?")


class SimulationError(RuntimeError):
    pass


def mismatch_sample():
    return re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", HEADER.read_text()) is not None


def run_deck(folder, text):
    """Run one deck; return its CPU seconds and the co-simulator's time reversals."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    returncode, log, seconds = kit.run_deck(folder / "run.sp")

    # A rejected analog step after a trim event rolls the time back by a few ps, which the Icarus shim
    # reports as an error. The trim sequence check in the measurement catches any step taken twice.
    reversals = len(REVERSAL.findall(log))
    failed = returncode != 0 or re.search(r"(?m)^(Error|.*\berror\b|.*mismatched XSPICE/co-simulator|.*Unable to open)",
                                                   REVERSAL.sub("", log), re.IGNORECASE)
    if failed:
        raise SimulationError(f"ngspice failed (exit {returncode}), see {folder}/run.log")
    return seconds, reversals


def deck_head(title, cells):
    netlist = NETLIST.read_text()
    corrector = (ROOT / "circuits/duty_corrector.spice").read_text()
    return [title, f".include {HEADER}", f".include {NETLIST}", corrector,
            standard_cells([cells], netlist + corrector),
            # One mismatch sample stopped on "timestep too small" at a comparator decision with the default ten
            # Newton iterations a time point; a hundred let it through.
            ".options method=trap itl4=100", ""]


def clock_source(period, duty):
    # The kit inverter before CK2 inverts, so the pulse is the low time.
    low = (1 - duty / 100) * period
    # The period goes in at full precision, because 600 MHz rounded to seven digits drifts 0.14 ps over
    # nine decisions, which the edge movement would read as the trim's.
    return [
        f"Vsource source 0 PULSE(0 {VDD} 0 {EDGE} {EDGE} {low - EDGE:.12e} {period:.12e})",
        "Xsource source 0 0 vdd vdd ck2 sky130_fd_sc_hd__inv_2",
        "Cwire_ck2 ck2 0 2f",
        "Xbuffer ck2 ckb ckbn vdd 0 clock_buffer",
        f"Vdd vdd 0 {VDD}",
        "Cconverter clk_out 0 200f",
    ]


# Small-signal output of a kit inv_1 with its input at a rail, from an ac run at each corner's supply and
# temperature: the on-resistance of the NMOS for a low line and of the PMOS for a high line (ohms), and the
# output capacitance to the rails (fF). Mismatch samples take the tt values, so the driver's own mismatch
# is left out of them.
LEG_DRIVE = {
    "tt": {"low": (1409, 0.865), "high": (4166, 1.249)},
    "slow": {"low": (2264, 0.931), "high": (5156, 1.291)},
    "fast": {"low": (945, 0.787), "high": (3649, 1.204)},
}


def leg_drivers(legs, sources, corner, vdd):
    """Each leg line driven from its source's level through a kit inv_1's output resistance and capacitance.

    The legs' gates sit on the swinging trim nodes, so their driver's output resistance moves the duty at a
    code: with the lines held by ideal sources the duty read up to 0.05% of duty lower at tt and up to 0.13%
    lower at slow. synth_control's flow gives each line a kit output cell of the smallest size
    (clkdlybuf4s15_1), and an inv_1's static output stands in for it, for about a fifth less CPU than the
    cell. The conductance and capacitance follow the source's level linearly, so a held line sees the on
    device of its level. At code 64 and at each case's end code the duty reads within 0.007% of duty of
    the inv_1 cells at every corner.
    """
    if corner not in LEG_DRIVE:
        raise ValueError(f"no leg drive values for corner {corner}")
    (low_ohms, low_ff), (high_ohms, high_ff) = LEG_DRIVE[corner]["low"], LEG_DRIVE[corner]["high"]
    low_siemens, high_siemens = 1 / low_ohms, 1 / high_ohms
    lines = []
    for leg, source in zip(legs, sources):
        share = f"v({source}) / {vdd}"
        lines += [
            f"Bdrive_{leg} 0 {leg} I = (v({source}) - v({leg})) * "
            f"({low_siemens:.6e} + {high_siemens - low_siemens:.6e} * {share})",
            f"Cdrive_{leg} {leg} 0 {low_ff}f",
            f"Bload_{leg} {leg} 0 I = {(high_ff - low_ff) * 1e-15:.6e} * {share} * ddt(v({leg}))",
        ]
    return lines


def calibration_deck(period, duty):
    stop = CALIBRATION_CYCLES * period
    lines = deck_head("duty bench input calibration", "sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1")
    lines += clock_source(period, duty)
    lines += [
        "Xhigh 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1",
        *leg_drivers(LEGS, ["vdd" if level else "0" for level in leg_levels(64)], CORNER, VDD),
        f"Xcorrector ckb ckbn {' '.join(LEGS)} tie_low clk_out duty_hi vdd 0 duty_corrector",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e}",
        "wrdata calibration.txt v(ckb) v(clk_out)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def loop_deck(period, duty, case_average):
    stop = FIRST_DECISION + (MOST_STEPS + STRETCH) * COMPARE_PERIOD
    low_time = COMPARE_PERIOD - COMPARE_HIGH
    sensor = "xcorrector.xsensor"
    lines = deck_head("duty bench closed-loop run", "sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__conb_1")
    lines += clock_source(period, duty)
    lines += [
        "* comparator clock, high for one reference period in four",
        f"Vcompare compare_n 0 PULSE({VDD} 0 {FIRST_DECISION:.6e} 100p 100p {COMPARE_HIGH - 100e-12:.6e} "
        f"{COMPARE_PERIOD:.6e})",
        "Xcompare compare_n 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__inv_2",
        "",
        "* trim counter in d_cosim; Icarus clears only on a falling edge after time zero",
        f"Vreset reset_n 0 PWL(0 {VDD} 1n {VDD} 1.1n 0 3n 0 3.1n {VDD})",
        "Xhigh 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1",
        "Aadc [cmp_clk reset_n tie_high duty_hi] [clk_d reset_d enable_d duty_hi_d] to_digital",
        f"Acounter [clk_d reset_d enable_d duty_hi_d] [{' '.join(f'{name}_d' for name in COUNTER_OUTPUTS)}] "
        "counter_model",
        f"Adac [{' '.join(f'{name}_d' for name in COUNTER_OUTPUTS)}] [{' '.join(COUNTER_OUTPUTS)}] to_analog",
        f"Aleg [{' '.join(f'{name}_d' for name in LEG_SOURCES)}] [{' '.join(f'{leg}_b' for leg in LEGS)}] "
        "to_line",
        *leg_drivers(LEGS, [f"{leg}_b" for leg in LEGS], CORNER, VDD),
        f"* settled held back through {STRETCH} decisions and the step after the last",
        *[f"Alate{k} {'settled_d' if k == 0 else f'late{k - 1}_d'} clk_d null null late{k}_d late{k}_nd "
          f"{'late_model' if k == STRETCH - 1 else 'hold_model'}" for k in range(STRETCH)],
        f"Alate_a [late{STRETCH - 1}_d] [late] to_analog",
        ".model hold_model d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)",
        f".model late_model d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay={LATE_DELAY} "
        "fall_delay=10p)",
        f".model to_digital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay={BRIDGE_DELAY} "
        f"fall_delay={BRIDGE_DELAY})",
        f".model to_analog dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=40p t_fall=40p)",
        # The leg bridges' 40 ps ramps give the 32 ps from 10 to 90% that a kit buf_2 gave into the legs at
        # tt, as a mean over the eleven lines and both edges (22 to 68 ps).
        f".model to_line dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=40p t_fall=40p)",
        # ngspice lower-cases the model line, so the compiled counter is named relative to the run folder
        '.model counter_model d_cosim(simulation="ivlng" sim_args=["../../duty_trim_counter.vvp"] delay=10p)',
        "",
        f"Xcorrector ckb ckbn {' '.join(LEGS)} cmp_clk clk_out duty_hi vdd 0 duty_corrector",
        "",
        "* the clock ran long before the corrector was enabled, so the sensor starts at its averages",
        f".ic v({sensor}.clock_1)={case_average:.4f} v({sensor}.clock_2)={case_average:.4f} "
        f"v(xcorrector.average)={case_average:.4f}",
        f".ic v({sensor}.half)={VDD / 2} v({sensor}.reference_1)={VDD / 2} v({sensor}.reference_2)={VDD / 2} "
        f"v(xcorrector.average_n)={VDD / 2}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        # The bridges and the counter would drop trtol to 1 for the whole circuit. At 200 steps a cycle the
        # default of 7 gives the same settled duty within 0.002%, and at 100 steps it saves a fifth of the CPU.
        "set xtrtol=7",
        "save " + " ".join(TRACES + ["v(late)"]),
        f"stop when v(late) > {VDD / 2}",
        f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e}",
        "wrdata loop.txt " + " ".join(TRACES),
        ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck():
    # 12 mV of differential ramp in 3 us, one decision each 40 ns, high for 20 ns as in the loop
    lines = deck_head("duty comparator offset run", "sky130_fd_sc_hd__inv_2")
    lines += [
        f"Vdd vdd 0 {VDD}",
        f"Bramp_p ramp_p 0 V = {VDD / 2} + {OFFSET_SPAN / 2} * (time / {OFFSET_STOP} - 0.5)",
        f"Bramp_n ramp_n 0 V = {VDD / 2} - {OFFSET_SPAN / 2} * (time / {OFFSET_STOP} - 0.5)",
        "Rsource_p ramp_p average 15k",
        "Rsource_n ramp_n average_n 15k",
        "Cfilter_p average 0 60f",
        "Cfilter_n average_n 0 60f",
        "Vcompare compare_n 0 PULSE({0} 0 20n 100p 100p 19.9n 40n)".format(VDD),
        "Xcompare compare_n 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__inv_2",
        "Xcomparator average average_n cmp_clk duty_hi vdd 0 duty_comparator",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"tran 200p {OFFSET_STOP}",
        "wrdata offset.txt v(duty_hi) v(cmp_clk) v(ramp_p) v(ramp_n)",
        ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_offset():
    folder = RUN_DIR / "offset"
    seconds, _ = run_deck(folder, offset_deck())
    t, decision, clock, ramp_p, ramp_n = load_waveform(folder / "offset.txt",
                                                       ["v(duty_hi)", "v(cmp_clk)", "v(ramp_p)", "v(ramp_n)"])
    return ramp_offset(t, decision, clock, ramp_p - ramp_n, VDD / 2), seconds


def calibrate(folder, period, target):
    # The source inverter and the buffer shift the duty by a nearly fixed time, so two corrections settle it.
    source = target
    seconds = 0.0
    for attempt in range(3):
        run = folder / f"calibrate{attempt}"
        seconds += run_deck(run, calibration_deck(period, source))[0]
        t, ckb, out = load_waveform(run / "calibration.txt", ["v(ckb)", "v(clk_out)"])
        measured = duty_cycle(t, ckb, VDD / 2, start=2 * period)
        uncorrected = duty_cycle(t, out, VDD / 2, start=2 * period)
        if abs(measured - target) < 0.05:
            break
        source += target - measured
    return source, measured, uncorrected, seconds


def run_case(frequency, target):
    name = f"{frequency / 1e6:.0f}mhz_in{target:.0f}"
    folder = RUN_DIR / name
    period = 1 / frequency
    source, measured, uncorrected, seconds = calibrate(folder, period, target)
    loop_seconds, reversals = run_deck(folder / "loop", loop_deck(period, source, VDD * uncorrected / 100))
    seconds += loop_seconds
    figures = trim_run_figures(folder / "loop" / "loop.txt", VDD, period, STRETCH)
    figures["cosim_reversals"] = reversals
    figures["input_pct"] = measured
    figures["uncorrected_pct"] = uncorrected
    return name, figures, seconds


def build_counter():
    subprocess.run(["iverilog", "-g2012", "-o", str(RUN_DIR / "duty_trim_counter.vvp"),
                    str(ROOT / "logic/duty_trim_counter.sv")], check=True)


def main():
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    build_counter()
    sample = mismatch_sample()
    cases = [SAMPLE_CASE] if sample else CASES
    label = f"mismatch sample, seed {os.environ.get('SIGNOFF_SEED', '?')}" if sample else "nominal"
    print(f"run: closed-loop trim run, corrector schematic, {CORNER} {label}, "
          f"cases {', '.join(f'{f / 1e6:.0f} MHz from {d:.0f}%' for f, d in cases)}")
    # The ramp only reads the comparator's offset, which mismatch sets, so the corners skip it.
    total = 0.0
    if sample:
        offset, total = comparator_offset()
        print(f"comparator_offset_mv = {offset * 1e3:.3f}")
    results = {}
    for frequency, target in cases:
        name, figures, seconds = run_case(frequency, target)
        results[name] = figures
        total += seconds
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.4g}")
        print(f"{name}_cpu_s = {seconds:.1f}")
    name, error = worst_case({key: value["error_pct"] for key, value in results.items()})
    print(f"worst case: {name}")
    print(f"duty_error_pct = {error:.4g}")
    name, movement = worst_case({key: value["edge_movement_ps"] for key, value in results.items()})
    print(f"largest edge movement after settling, {STRETCH} decisions: {name}")
    print(f"edge_movement_ps = {movement:.4g}")
    print(f"cpu_min = {total / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, WaveformError, DutyError, subprocess.CalledProcessError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
