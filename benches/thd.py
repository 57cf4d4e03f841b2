"""Gain and THD of the tran bench, from the waveform that its deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 11)
SAMPLES_PER_PERIOD = 512
# A window may miss a whole number of periods by this share of one, a few of the deck's time steps.
PERIOD_SLACK = 1e-3
# Keeps log10 finite for an ideal sine, far below any real distortion.
POWER_FLOOR = 1e-30


class BadData(Exception):
    pass


def read_wave(path):
    """Time, output and source columns of a wrdata file with vector names."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BadData(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise BadData(f"{path} holds no waveform")

    names = lines[0].split()
    for name in ("time", "v(out)", "v(src)"):
        if name not in names:
            raise BadData(f"{path} has no column {name} in its header {lines[0].strip()!r}")

    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BadData(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BadData(f"{path} has rows of uneven length")
    if not np.all(np.isfinite(table)):
        raise BadData(f"{path} holds a value that is not finite")

    time, out, source = (table[:, names.index(name)] for name in ("time", "v(out)", "v(src)"))
    if np.any(np.diff(time) <= 0):
        raise BadData(f"{path} has time that does not increase")
    return time, out, source


def spectrum_figures(time, out, source, frequency):
    """gain_db and thd_dbc over the whole periods that end at the last sample."""
    periods = (time[-1] - time[0]) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_SLACK:
        raise BadData(f"the data spans {periods:.4f} periods of {frequency:g} Hz, not a whole number of them")

    count = whole * SAMPLES_PER_PERIOD
    grid = time[-1] - whole / frequency + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    out_bins = np.abs(np.fft.rfft(np.interp(grid, time, out)))
    source_bins = np.abs(np.fft.rfft(np.interp(grid, time, source)))

    fundamental = out_bins[whole]
    if fundamental == 0 or source_bins[whole] == 0:
        raise BadData(f"there is no {frequency:g} Hz fundamental in the data")
    harmonic_power = sum(out_bins[order * whole] ** 2 for order in HARMONICS)
    gain_db = 20 * np.log10(fundamental / source_bins[whole])
    thd_dbc = 10 * np.log10(max(harmonic_power / fundamental**2, POWER_FLOOR))
    return gain_db, thd_dbc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: tran_wave.txt in $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=20e3, help="input frequency in Hz")
    arguments = parser.parse_args(argv)
    path = arguments.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "tran_wave.txt"

    try:
        gain_db, thd_dbc = spectrum_figures(*read_wave(path), arguments.frequency)
    except BadData as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {gain_db:.4f}")
    print(f"thd_dbc = {thd_dbc:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
