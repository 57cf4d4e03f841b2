"""Readers for the simulation outputs behind the datasheet plots."""

import argparse
import math
import sys
import re
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_rclow", "ss_hot")
CODES = range(1, 16)
F0_STEP_HZ = 98e3

AC_LINE = re.compile(r"^code\s+(\S+)\s+f0\s+(\S+)\s+kHz\s+peaking\s+(\S+)\s+dB\s*$")


class InputError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"can't read {path}: {error}") from None


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")

    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise InputError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise InputError(f"{path} line {number} is not numeric: {' '.join(row)}") from None
    if len(values) < 2:
        raise InputError(f"{path} holds fewer than two rows")

    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_ac_log(path):
    """f0 in kHz and peaking in dB for every code, from an ac bench's run.log."""
    figures = {}
    for line in read_text(path).splitlines():
        match = AC_LINE.match(line.strip())
        if not match:
            continue
        try:
            code = int(match.group(1))
            f0_khz, peaking_db = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise InputError(f"{path} has a garbled code line: {line.strip()}") from None
        if code in figures:
            raise InputError(f"{path} gives code {code} twice")
        if not (math.isfinite(f0_khz) and f0_khz > 0 and math.isfinite(peaking_db)):
            raise InputError(f"{path} gives code {code} an f0 of {match.group(2)} kHz")
        figures[code] = (f0_khz, peaking_db)

    missing = [code for code in CODES if code not in figures]
    if missing:
        raise InputError(f"{path} has no line for code {', '.join(map(str, missing))}")
    return figures


def find_ac_logs(folders, corners=CORNERS):
    """run.log of the ac bench for each corner, from folders that each hold spec/ac/CORNER/run.log."""
    logs = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise InputError(f"{folder} is not a folder")
        for log in sorted(folder.glob("spec/ac/*/run.log")):
            corner = log.parent.name
            if corner in logs:
                raise InputError(f"corner {corner} is in both {logs[corner]} and {log}")
            logs[corner] = log

    missing = [corner for corner in corners if corner not in logs]
    if missing:
        searched = ", ".join(str(folder) for folder in folders)
        raise InputError(f"no spec/ac/CORNER/run.log for {', '.join(missing)} under {searched}")
    return {corner: logs[corner] for corner in corners}


def f0_errors(figures):
    """Code-ratio error and error against 98 kHz x code, both in percent, for codes 1 to 15."""
    f0_code1 = figures[1][0]
    ratio = [100 * (figures[code][0] / (code * f0_code1) - 1) for code in CODES]
    nominal = [100 * (figures[code][0] * 1e3 / (code * F0_STEP_HZ) - 1) for code in CODES]
    return ratio, nominal


def find_run(folder, bench, first_file):
    """Run folder of one bench: the folder itself, or the one signoff sim left under spec/BENCH/."""
    folder = Path(folder)
    if (folder / first_file).is_file():
        return folder
    runs = sorted(path.parent for path in folder.glob(f"spec/{bench}/*/{first_file}"))
    if len(runs) == 1:
        return runs[0]
    if not runs:
        raise InputError(f"no {first_file} in {folder} or under {folder}/spec/{bench}/")
    raise InputError(f"{folder} holds runs at several corners; name one: {', '.join(map(str, runs))}")


def plot_command(name, description, default_run, default_out, load, plot, argv=None):
    """Command line shared by the plots of one run folder: load it, plot it, or stop with a message."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", nargs="?", default=default_run,
                        help="the --out folder of signoff sim, or the run folder itself")
    parser.add_argument("--corner", help="corner for the title (default: the run folder's name)")
    parser.add_argument("--out", default=default_out)
    arguments = parser.parse_args(argv)

    try:
        run, data = load(arguments.run)
    except InputError as error:
        sys.exit(f"{name}: {error}")
    plot(data, arguments.corner or run.name, arguments.out)
    print(f"{name}: {arguments.out}")


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    figure.clf()
