"""A section's ac deck on the kit's per-corner discrete models, whose gate oxide moves.

usage: python3 runs/oxide_corner.py run DECK CORNER OUT    one plain ngspice run into the folder OUT
       python3 runs/oxide_corner.py config DECK            the signoff configuration and bench of DECK
       python3 runs/oxide_corner.py table DECK ...         doc/tables/oxide_corner.rst
"""

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "oxide"
TABLES = ROOT / "doc" / "tables"
EXTRACTED = BUILD / "extracted"
FIGURES = ("f0_code1_khz", "f0_code4_khz", "f0_code8_khz", "f0_code15_khz", "ratio_error_pct", "peaking_db")
SKEWED = {"sf_hot": ("ss_hot", "sf"), "fs_hot": ("ss_hot", "fs")}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
# what ngspice prints when a line, a model, a measure or a vector fails
ERROR = re.compile(r"\berror\b|failed!|checkvalid|interrupted|can't find|could not find|unknown subckt|"
                   r"timestep too small|no such file", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
FORBIDDEN = re.compile(r"^\s*\.(lib|temp)\b", re.IGNORECASE)
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# signoff always loads the combined models, so these runs are plain ngspice decks. The discrete
# library sets resistors and capacitors high or low only in its sections hh and ll, so the header
# calls the MOS corner's section and then includes r+c/res_high__cap_high (or res_low__cap_low)
# with its __lin file, whose .param values win.
def pdk_ngspice():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice"


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing file: {path}")
    return path


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def section_config(deck, folder=None):
    """The configuration of kind models in signoff/ that runs DECK, its bench name and its parsed
    TOML. A drawn macro's own configuration (kind analog) runs the same deck and is left out."""
    folder = folder or ROOT / "signoff"
    deck = relative(deck)
    found = []
    for path in sorted(folder.glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = tomllib.loads(path.read_text())
        limits = tomllib.loads(need_file(folder.parent / config["include"]).read_text())
        if limits.get("kind") != "models":
            continue
        for bench in config.get("bench", []):
            if bench.get("deck") == deck:
                found.append((path, bench["name"], config))
    if len(found) != 1:
        raise ValueError(f"{deck}: expected one configuration in {relative(folder)} that runs it, found {len(found)}")
    return found[0]


def corners(config, root=None):
    """Each corner of the configuration's locked include, and the skewed ones, by name."""
    root = root or ROOT
    limits = tomllib.loads(need_file(root / config["include"]).read_text())
    table = {}
    for corner in limits.get("corner", []):
        table[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                 "temp": float(corner["temp"]), "res": corner.get("res", "typical"),
                                 "cap": corner.get("cap", "typical")}
    for name, (base, process) in SKEWED.items():
        table[name] = dict(table[base], process=process)
    return table


def leaves(config, root=None, extracted=None):
    """Each leaf cell of the configuration and the netlist it is simulated from, in order."""
    root = root or ROOT
    extracted = extracted or EXTRACTED
    library = config.get("library", {})
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    netlists = {}
    for name in library.get("cells", []):
        cell = own.get(name, {})
        layout = cell.get("layout", library.get("layout", ""))
        if layout:
            netlists[name] = need_file(extracted / f"{name}.spice")
        else:
            schematic = cell.get("schematic", library.get("schematic", "cells/{cell}.spice"))
            netlists[name] = need_file(root / schematic.format(cell=name))
    return netlists


def flatten(path, drop=(), root=None, title=False, read=None, seen=()):
    """The lines of a SPICE file with its includes written in place and $ROOT replaced, without
    the subcircuits named in drop. With title, the file's first line is its title and is left out.
    Each file read is added to the list read."""
    root = root or ROOT
    path = need_file(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    if read is not None:
        read.append(path)
    lines = path.read_text().splitlines()
    if title:
        lines = lines[1:]
    out, skipping = [], None
    for line in lines:
        line = line.replace("$ROOT", str(root))
        if skipping:
            if ENDS.match(line):
                skipping = None
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in drop:
            skipping = subckt.group(1)
            continue
        include = INCLUDE.match(line)
        if include:
            target = Path(include.group(1))
            target = target if target.is_absolute() else path.parent / target
            out.append(f"* {line.strip()}")
            out += flatten(target, drop, root, False, read, seen + (path,))
            continue
        if FORBIDDEN.match(line):
            raise ValueError(f"{path}: a deck sets no models or temperature ({line.strip()})")
        out.append(line)
    if skipping:
        raise ValueError(f"{path}: .subckt {skipping} has no .ends")
    return out


def header(name, corner, options, ngspice=None):
    """The models, options, temperature and supply of one corner."""
    ngspice = ngspice or pdk_ngspice()
    lines = [f"* {name}: process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
             f"res {corner['res']}, cap {corner['cap']}; the kit's discrete models",
             f".lib {need_file(ngspice / 'sky130.lib.spice')} {corner['process']}"]
    if (corner["res"], corner["cap"]) != ("typical", "typical"):
        rescap = f"res_{corner['res']}__cap_{corner['cap']}"
        lines.append(f"* resistors and capacitors as the library's section {corner['res'][0]}{corner['cap'][0]} sets them")
        lines += [f".include {need_file(ngspice / 'r+c' / f'{rescap}{suffix}.spice')}" for suffix in ("", "__lin")]
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return lines


def build_deck(deck, corner_name, corner, config, root=None, extracted=None, ngspice=None):
    """The whole deck of one run: header, leaves, then the deck with its includes in place."""
    root = root or ROOT
    netlists = leaves(config, root, extracted)
    drop = {name.lower() for name in netlists}
    title = need_file(deck).read_text().splitlines()[0]
    lines, read = [f"{title}, oxide corner {corner_name}"], []
    lines += header(corner_name, corner, config.get("spice", {}).get("options", ""), ngspice)
    for name, netlist in netlists.items():
        lines.append(f"* {name}: {relative(netlist)}")
        lines += flatten(netlist, root=root, read=read)
    lines += flatten(deck, drop, root, title=True, read=read)
    text = "\n".join(lines) + "\n"
    for name in drop:
        count = len(re.findall(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE))
        if count != 1:
            raise ValueError(f"{deck}: the deck defines {name} {count} times, expected once")
    return text, read


def parse_log(text, names=FIGURES, where="run.log"):
    """The figures that a run printed, each once; any ngspice error is refused."""
    values = {}
    for line in text.splitlines():
        if ERROR.search(line):
            raise ValueError(f"{where}: ngspice error: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise ValueError(f"{where}: {name} printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{where}: {name} unreadable: {value}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{where}: {name} unreadable: {value}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{where}: {', '.join(missing)} not printed")
    return values


def source_state(paths):
    """The commit, and which of the sources that the run reads (and layout/, which draws the
    extracted cells) differ from it or are not committed."""
    git = ["git", "-C", str(ROOT)]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    listed = sorted({relative(path) for path in paths} | {"layout"})
    status = subprocess.run(git + ["status", "--porcelain", "--"] + listed,
                            capture_output=True, text=True, check=True)
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line[3:])
    return {"commit": head.stdout.strip(), "changed": changed}


def run(deck, corner_name, out):
    path, bench, config = section_config(deck)
    table = corners(config)
    if corner_name not in table:
        raise ValueError(f"{corner_name}: not a corner of {relative(path)} ({', '.join(table)})")
    corner = table[corner_name]
    text, read = build_deck(deck, corner_name, corner, config)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for old in ("run.sp", "run.log", "run.json"):
        (out / old).unlink(missing_ok=True)
    (out / "run.sp").write_text(text)
    (out / ".spiceinit").write_text(SPICEINIT)
    record = {"deck": relative(deck), "config": relative(path), "corner": corner_name, **corner,
              **source_state(read + [path])}
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(out / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        raise ValueError(f"{out / 'run.log'}: ngspice exited {done.returncode}")
    values = parse_log((out / "run.log").read_text(), where=str(out / "run.log"))
    print(f"{relative(deck)} {corner_name}: " + ", ".join(f"{name} = {value:g}" for name, value in values.items()))


def stem(deck):
    return Path(deck).stem


def check_log(deck, bench, build=None):
    """signoff's own run of DECK at tt on the combined models, from make oxide-corner."""
    return (build or BUILD) / f"check_{stem(deck)}" / "spec" / bench / "tt" / "run.log"


def conditions(corner):
    rescap = corner["res"] if corner["res"] == corner["cap"] else f"res {corner['res']}, cap {corner['cap']}"
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C, {rescap}"


def row(name, corner, values):
    return [name, conditions(corner), f"{values['f0_code1_khz']:.2f}", f"{values['f0_code15_khz']:.1f}",
            f"{values['ratio_error_pct']:.2f}", f"{values['peaking_db']:.3f}"]


def list_table(title, header_row, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header_row] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def words(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def state_words(states):
    if len(states) != 1:
        raise ValueError("the runs were made at different commits or sources: "
                         + "; ".join(sorted(states)) + "; run make oxide-corner again")
    return states.pop()


def table(decks, build=None):
    build = build or BUILD
    head = ["Corner", "Process, supply, temperature, res and cap", "f0 code 1 (kHz)", "f0 code 15 (kHz)",
            "Code ratio (%)", "Peaking (dB)"]
    blocks, states = [], set()
    for deck in decks:
        path, bench, config = section_config(deck)
        table_corners = corners(config)
        rows = []
        for name, corner in table_corners.items():
            folder = build / f"{stem(deck)}_{name}"
            record = json.loads(need_file(folder / "run.json").read_text())
            if (record["deck"], record["corner"]) != (relative(deck), name):
                raise ValueError(f"{folder}: holds {record['deck']} at {record['corner']}")
            log = need_file(folder / "run.log")
            rows.append(row(name, corner, parse_log(log.read_text(), where=str(log))))
            changed = record["changed"]
            states.add(record["commit"] + (f" with uncommitted changes to {words(changed)}" if changed else ""))
            if name == "tt":
                check = need_file(check_log(deck, bench, build))
                rows.append(row("tt, combined models (signoff sim)", corner,
                                parse_log(check.read_text(), where=str(check))))
        blocks.append(list_table(f"{relative(deck)}, the kit's discrete models", head, rows))
    return f"{generated_by(state_words(states))}\n\n" + "\n".join(blocks)


def generated_by(commit):
    """The first line of the table, in the form of the other generators' tables."""
    return (f".. Generated by runs/oxide_corner.py (make oxide-corner) from the runs under build/oxide/ "
            f"at commit {commit}; do not edit.")


def write_table(decks, build=None, tables=None):
    path = (tables or TABLES) / "oxide_corner.rst"
    text = table(decks, build)
    path.write_text(text)
    print(f"{relative(path)} written")


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "run":
            run(argv[2], argv[3], argv[4])
        elif len(argv) == 3 and argv[1] == "config":
            path, bench, _ = section_config(argv[2])
            print(relative(path), bench)
        elif len(argv) >= 3 and argv[1] == "table":
            write_table(argv[2:])
        else:
            raise SystemExit(__doc__)
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    except (ValueError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
