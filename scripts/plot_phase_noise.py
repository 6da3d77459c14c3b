#!/usr/bin/env python3
"""Phase noise by source from a noise budget's budget.json; make phase-noise writes doc/plots/phase_noise_tt.png."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BAND = (10e3, 25e6)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no budget file (run benches/noise.py first)")
    try:
        data = json.loads(path.read_text())
        f = np.asarray(data["f"], dtype=float)
        spectra = {key: {name: np.asarray(values, dtype=float) for name, values in by_name.items()}
                   for key, by_name in data["spectra"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: not a noise budget ({error})") from None
    return data, f, spectra


def plot(data, f, spectra, output):
    figure, axes = plt.subplots(1, 2, figsize=(12, 5), sharey=True)
    jitter = {"20": data["jitter_int_ps"], "20.05": data["jitter_frac_ps"]}
    for axis, key in zip(axes, ("20", "20.05")):
        by_name = spectra[key]
        total = sum(by_name.values())
        axis.set_prop_cycle(color=plt.cm.tab20(np.linspace(0, 1, 20)))
        for name, values in by_name.items():
            if np.max(values) <= 0:
                continue
            style = "--" if name == "detector and mmd" else "-"
            axis.semilogx(f, 10 * np.log10(np.maximum(values, 1e-30) / 2), style, lw=1, label=name)
        axis.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label="total")
        axis.axvspan(*BAND, color="0.93", zorder=0)
        axis.set_title(f"N = {key}: {jitter[key]:.1f} ps rms, 10 kHz to 25 MHz")
        axis.set_xlabel("offset from 1.0 GHz (Hz)")
        axis.grid(True, which="both", lw=0.3)
        axis.set_xlim(f[0], f[-1])
        axis.set_ylim(-180, -60)
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    axes[1].legend(fontsize=7, loc="lower left", ncol=2)
    figure.suptitle(data["run"], fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("budget", help="budget.json written by benches/noise.py")
    parser.add_argument("output", nargs="?", default="doc/plots/phase_noise_tt.png")
    arguments = parser.parse_args()
    data, f, spectra = load(arguments.budget)
    plot(data, f, spectra, arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
