#!/usr/bin/env python3
"""Modulator RTL against its z-domain reference."""

import itertools
import os
import random
import subprocess
import sys
import tempfile
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.modulator_reference import (CLEAR, HELD, WORD_BITS, Modulator, constant,  # noqa: E402
                                       word_for_mean)

SOURCES = [ROOT / "benches" / "modulator_tb.sv", ROOT / "logic" / "modulator.sv"]
SEED = 7
START_UP = 64
SETTLE = 4
FULL_SCALE = 1 << WORD_BITS

# Rare excursions to 5 steps appear only after tens of thousands of edges, so the swing is
# judged over long runs. The core sees the fraction alone, so the bench's 161 means need
# one long run for each of their 19 fractions; the integer only moves N as a whole.
LONG_EDGES = 65536
RANDOM_WORDS = 16
HELD_EDGES = 12

# The running sum of N less the requested mean stays within 2.4 counts over the sweep.
MEAN_SLACK = 4


class BenchError(Exception):
    pass


def sweep_means():
    return [Fraction(1600 + 5 * k, 100) for k in range(161)]


def range_words():
    fractions = [1, round(0.43 * FULL_SCALE), round(0.62 * FULL_SCALE),
                 round(0.95 * FULL_SCALE), FULL_SCALE - 1]
    return [(fraction, integer) for integer in (16, 23) for fraction in fractions]


def random_case(rng):
    records = []
    for _ in range(400):
        draw = rng.random()
        if draw < 0.04:
            records.append(CLEAR)
            continue
        if draw < 0.07:
            records += [(HELD, rng.randrange(16, 24))] * rng.randrange(1, 10)
            continue
        fraction = 0 if draw < 0.12 else rng.choice([1, FULL_SCALE - 1, rng.randrange(1, FULL_SCALE)])
        integer = rng.randrange(16, 24)
        records += [(fraction, integer)] * rng.randrange(1, 60)
    return records


def long_fractions():
    return sorted({word_for_mean(mean)[1] for mean in sweep_means()} - {0})


def random_words(rng):
    return [(rng.randrange(1, FULL_SCALE), rng.randrange(16, 24)) for _ in range(RANDOM_WORDS)]


def held_case():
    """Running at 20.05, then the clear held over a retune to 17 and 23, then released."""
    return (constant(Fraction(2005, 100), 300) + [(HELD, 17)] * HELD_EDGES
            + [(0, 17)] * 4 + [(HELD, 23)] * HELD_EDGES + constant(Fraction(2355, 100), 300))


def build_cases():
    """Named stimulus lists, each starting from a clear."""
    cases = {"mean_20.05": constant(Fraction(2005, 100), LONG_EDGES + START_UP)}
    for mean in sweep_means():
        cases[f"sweep_{float(mean):.2f}"] = constant(mean, 2048 + START_UP)
    for index, fraction in enumerate(long_fractions()):
        cases[f"long_{fraction}"] = [(fraction, 16 + index % 8)] * (LONG_EDGES + START_UP)
    for fraction, integer in random_words(random.Random(SEED + 1)):
        cases[f"random_long_{integer}_{fraction}"] = [(fraction, integer)] * (LONG_EDGES + START_UP)
    for fraction, integer in range_words():
        cases[f"range_{integer}_{fraction}"] = [(fraction, integer)] * 8192
    cases["clear_20.50_20.00"] = constant(Fraction(41, 2), 1000) + constant(20, 200)
    cases["clear_20.95_21.00"] = constant(Fraction(419, 20), 1000) + constant(21, 200)
    cases["random_words"] = random_case(random.Random(SEED))
    cases["clear_held"] = held_case()
    return cases


def write_stimulus(path, cases):
    """One line a run of equal records, since reading a line costs the testbench more than an edge."""
    with open(path, "w") as stimulus:
        for records in cases.values():
            stimulus.write("1 0 0 1\n")
            for record, run in itertools.groupby(records):
                count = sum(1 for _ in run)
                if record == CLEAR:
                    stimulus.write("1 0 0 1\n" * count)
                elif record[0] == HELD:
                    stimulus.write(f"2 0 {record[1]} {count}\n")
                else:
                    fraction, integer = record
                    stimulus.write(f"0 {fraction} {integer} {count}\n")


def start_rtl(folder, cases):
    """Build the RTL in Verilator and start its testbench, which runs while the reference does."""
    stimulus = folder / "modulator_stimulus.txt"
    results = folder / "modulator_results.txt"
    build = folder / "modulator_obj"
    executable = build / "modulator_tb"
    write_stimulus(stimulus, cases)
    results.unlink(missing_ok=True)
    executable.unlink(missing_ok=True)

    compile_run = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1",
                                  "--top-module", "modulator_tb", "-Mdir", str(build),
                                  "-o", executable.name] + [str(source) for source in SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0 or not executable.exists():
        raise BenchError(f"verilator failed:\n{compile_run.stdout}{compile_run.stderr}")

    simulation = subprocess.Popen([str(executable), f"+stimulus={stimulus}", f"+results={results}"],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return simulation, results


def collect_rtl(simulation, results, cases):
    log, _ = simulation.communicate()
    if simulation.returncode != 0 or "fatal" in log.lower():
        raise BenchError(f"the testbench failed:\n{log}")
    if not results.exists():
        raise BenchError("the testbench wrote no results")

    text = results.read_bytes()
    pulses = text.count(b"+") + text.count(b"!")
    if pulses != len(cases) + sum(records.count(CLEAR) for records in cases.values()):
        raise BenchError(f"{pulses} clear pulses reported")
    values = [byte - 64 for byte in text if byte not in b"+!"]
    if any(not 0 <= value < 32 for value in values):
        raise BenchError("results hold a character outside N's range")

    expected = sum(sum(1 for record in records if record != CLEAR) for records in cases.values())
    if len(values) != expected:
        raise BenchError(f"{len(values)} results for {expected} edges")

    split = {}
    position = 0
    for name, records in cases.items():
        count = sum(1 for record in records if record != CLEAR)
        split[name] = values[position:position + count]
        position += count
    return split, text.count(b"!")


def reference(records):
    """N after every edge, as simulate gives it, with each held word run in one call."""
    modulator = Modulator()
    sequence = []
    for record, run in itertools.groupby(records):
        count = sum(1 for _ in run)
        if record == CLEAR:
            modulator.clear()
        elif record[0] == HELD:
            sequence += [modulator.held(record[1]) for _ in range(count)]
        else:
            sequence += modulator.run(record[0], record[1], count)
    return sequence


def mean_kept(sequence, fraction, integer):
    """The offset's running sum stays within a few counts of the requested fraction."""
    offsets = [n - integer for n in sequence[Modulator.FILL_EDGES:]]
    error = sum(offsets) - Fraction(fraction, FULL_SCALE) * len(offsets)
    return abs(error) <= MEAN_SLACK


def held_errors(sequence, records):
    """Edges with the clear held, and the fill after its release, where N is not the integer word."""
    errors = 0
    since_held = None
    for n, record in zip(sequence, [r for r in records if r != CLEAR]):
        if record[0] == HELD:
            since_held = 0
            errors += n != record[1]
        elif since_held is not None and since_held < Modulator.FILL_EDGES:
            since_held += 1
            errors += n != record[1]
    return errors


def clear_errors(sequence, loaded, integer):
    """Cycles off the integer once the zero fraction has had a few edges to act."""
    settled = sequence[loaded + SETTLE:]
    if not settled:
        return 1
    return sum(1 for n in settled if n != integer)


def main():
    cases = build_cases()
    with tempfile.TemporaryDirectory(prefix="modulator_") as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        folder.mkdir(parents=True, exist_ok=True)

        simulation, results = start_rtl(folder, cases)
        try:
            expected = {name: reference(records) for name, records in cases.items()}
        except BaseException:
            simulation.kill()
            raise
        rtl, pulse_errors = collect_rtl(simulation, results, cases)

    # Sample comparison
    mismatches = 0
    for name in cases:
        if len(expected[name]) != len(rtl[name]):
            raise BenchError(f"{name}: {len(expected[name])} reference samples for {len(rtl[name])} edges")
        differing = sum(1 for a, b in zip(rtl[name], expected[name]) if a != b)
        if differing:
            print(f"{name}: {differing} samples differ from the reference", file=sys.stderr)
        mismatches += differing

    # Span at 20.05
    settled = rtl["mean_20.05"][START_UP:]
    n_min, n_max = min(settled), max(settled)

    # Swing over the means and the random words
    swings = {name: max(sequence[START_UP:]) - min(sequence[START_UP:])
              for name, sequence in rtl.items()
              if name.startswith(("sweep_", "long_", "random_long_", "mean_"))}
    for name, swing in swings.items():
        if swing > 4:
            print(f"{name}: swing {swing}", file=sys.stderr)
    swing_means = max(swing for name, swing in swings.items() if not name.startswith("random_long_"))
    swing_random = max(swing for name, swing in swings.items() if name.startswith("random_long_"))
    swing_max = max(swing_means, swing_random)

    # Range cases
    range_case_errors = 0
    for fraction, integer in range_words():
        name = f"range_{integer}_{fraction}"
        sequence = rtl[name]
        range_case_errors += sum(1 for a, b in zip(sequence, expected[name]) if a != b)
        range_case_errors += sum(1 for n in sequence[START_UP:]
                                 if not integer - 2 <= n <= integer + 3)
        if not mean_kept(sequence, fraction, integer):
            print(f"{name}: mean differs from the word", file=sys.stderr)
            range_case_errors += 1

    # Zero fraction after a fractional run
    clear_case_errors = (clear_errors(rtl["clear_20.50_20.00"], 1000, 20)
                         + clear_errors(rtl["clear_20.95_21.00"], 1000, 21)
                         + held_errors(rtl["clear_held"], cases["clear_held"])
                         + held_errors(rtl["random_words"], cases["random_words"])
                         + pulse_errors)

    edges = sum(len(sequence) for sequence in rtl.values())
    print(f"run: modulator RTL in Verilator against the Python reference, {edges} edges, "
          f"{LONG_EDGES} a mean for the swing")
    print(f"mismatches = {mismatches}")
    print(f"n_min = {n_min}")
    print(f"n_max = {n_max}")
    print(f"swing_means = {swing_means}")
    print(f"swing_random = {swing_random}")
    print(f"swing_max = {swing_max}")
    print(f"range_case_errors = {range_case_errors}")
    print(f"clear_case_errors = {clear_case_errors}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
