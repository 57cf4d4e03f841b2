#!/usr/bin/env python3
"""Cutoff error over codes at the five corners, from the ac bench logs, to doc/f0_error.png."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plotdata import CODES, CORNERS, InputError, f0_errors, find_ac_logs, read_ac_log

ROOT = Path(__file__).resolve().parents[2]
RATIO_LIMIT_PCT = 5


def plot(errors, out):
    figure, (ratio_axes, nominal_axes) = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100, sharex=True)
    codes = list(CODES)
    for corner, (ratio, nominal) in errors.items():
        ratio_axes.plot(codes, ratio, marker="o", markersize=3, linewidth=1, label=corner)
        nominal_axes.plot(codes, nominal, marker="o", markersize=3, linewidth=1, label=corner)

    for limit in (RATIO_LIMIT_PCT, -RATIO_LIMIT_PCT):
        ratio_axes.axhline(limit, color="red", linestyle="--", linewidth=1, label="limit" if limit > 0 else None)
    ratio_axes.set_title("(a) f0 / (N x f0 at code 1) - 1", fontsize=9)
    ratio_axes.set_ylabel("Error (%)")
    nominal_axes.set_title("(b) f0 / (N x 98 kHz) - 1", fontsize=9)

    for axes in (ratio_axes, nominal_axes):
        axes.set_xlabel("Code N")
        axes.set_xticks([1, 3, 5, 7, 9, 11, 13, 15])
        axes.grid(True, linewidth=0.3)

    figure.legend(*ratio_axes.get_legend_handles_labels(), loc="lower center", ncol=6, fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=[ROOT / "build/signoff/nippy_tune"],
                        help="folders holding spec/ac/CORNER/run.log, together covering the five corners")
    parser.add_argument("--out", default=ROOT / "doc/f0_error.png")
    arguments = parser.parse_args(argv)

    try:
        logs = find_ac_logs(arguments.runs)
        errors = {corner: f0_errors(read_ac_log(log)) for corner, log in logs.items()}
    except InputError as error:
        sys.exit(f"f0_error_plot: {error}")
    plot(errors, arguments.out)
    print(f"f0_error_plot: {arguments.out}")


if __name__ == "__main__":
    main()
