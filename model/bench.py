"""Command bench of the model: conveyor and passive block runs, the model, and the filter at code 15."""

import cmath
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model import ladder

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("cells/nippy_tune.spice",)
DECKS = ("model_conveyor", "model_passives", "model_noise", "model_filter")
X_DECKS = ("model_conveyor", "model_noise")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# the bench's own source and load, and the source resistance of vcm in benches/fixture.spice
SOURCE_OHM = 100.0
LOAD_F = 2e-12
VCM_OHM = 50.0
F_REF_HZ = 1.5e6

# The ladder's node loads are the drawn section's wiring: each net's capacitance in the core's
# extraction, less what the leaves' own extractions hold on the ports that meet there, since the
# block runs measure those already. Conveyor 1 is y1 on in and zp on c2, conveyor 2 is zn on
# in, y1 on c2 and zp on out, and y2 of conveyor 1 is on out.
SECTION = "nippy_tune_core"
NODE_LEAVES = {
    "c_n1_f": ("in", (("dvcc", "y1"), ("dvcc", "zn"))),
    "c_n2_f": ("out", (("dvcc", "y2"), ("dvcc", "zp"), ("r0_bank", "out"), ("shunt_c0", "out"))),
    "c_c2_f": ("c2", (("dvcc", "zp"), ("dvcc", "y1"), ("integrator", "c2"))),
}
X_NETS = (("x1", "x1s"), ("x2", "x2s"))
X_LEAVES = (("dvcc", "x"), ("dvcc", "xs"), ("x_resistor", "x"))


class BenchError(Exception):
    pass


# simulation

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def parents_without_includes(folder, names=PARENTS):
    """The levels above the listed cells, whose own includes would bring back the schematics."""
    lines = []
    for name in names:
        lines += [line for line in (ROOT / name).read_text().splitlines()
                  if not line.lower().startswith(".include")]
    path = folder / "parents.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck_name, env, parents, values=None):
    folder = Path(env["SIGNOFF_DIR"]) / deck_name
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / f"{deck_name}.spice").read_text().splitlines()

    # The deck's own cell includes would bring the schematic conveyor back, as in signoff's decks.
    body = [line for line in deck[1:] if not line.startswith(".include $ROOT/cells/")]
    body = set_params("\n".join(body), values or {}, deck_name).replace("$ROOT", str(ROOT))
    text = (f"{deck[0]}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f".include {parents}\n{body}\n")
    (folder / "run.sp").write_text(text)

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {done.returncode}"
        raise BenchError(f"{deck_name}: simulation failed ({first.strip()}), see {folder / 'run.log'}")
    return folder, read_figures(log, deck_name)


def set_params(text, values, source):
    """The deck with each named .param line set to the given value; a deck without it fails."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {name} = .*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.6g}", text)
        if count != 1:
            raise BenchError(f"{source}: no single .param {name} line to set")
    return text


def read_figures(log, source):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def read_spectrum(path):
    """frequency and density columns written by wrdata, squared to A^2/Hz."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise BenchError(f"{path}: missing") from None
    freq, density = [], []
    for line in lines[1:]:
        fields = line.split()
        try:
            f, value = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}: unreadable line: {line.strip()}") from None
        freq.append(f)
        density.append(value**2)
    if len(freq) < 2:
        raise BenchError(f"{path}: no spectrum")
    return freq, density


# wiring of the drawn section

def wire_capacitance(path):
    """Each extracted subcircuit's total capacitance on each of its nets, in farads."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise BenchError(f"{path}: missing") from None
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(fields[1], {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("c"):
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                raise BenchError(f"{path}: unreadable capacitor: {line.strip()}") from None
            for net in fields[1:3]:
                current[net] = current.get(net, 0.0) + value
    return cells


def port_load(cells, cell, net):
    if cell not in cells:
        raise BenchError(f"the extraction of {cell} is not in the netlist")
    if net not in cells[cell]:
        raise BenchError(f"{cell} has no capacitance on {net} in its extraction")
    return cells[cell][net]


def section_loads(path):
    """Wire loads on n1, n2 and c2, and the mean of the two X nodes', from the extractions."""
    cells = wire_capacitance(path)
    loads = {}
    for name, (net, leaves) in NODE_LEAVES.items():
        loads[name] = port_load(cells, SECTION, net) - sum(port_load(cells, *leaf) for leaf in leaves)
    own = sum(port_load(cells, *leaf) for leaf in X_LEAVES)
    x_loads = [port_load(cells, SECTION, node) + port_load(cells, SECTION, sense) - own
               for node, sense in X_NETS]
    loads["c_x_f"] = sum(x_loads) / len(x_loads)
    for name, value in loads.items():
        if value < 0:
            raise BenchError(f"{name} comes out negative ({value:.3g} F): the leaves hold more than the section")
    return loads


# parameters

def need(figures, name):
    if name not in figures:
        raise BenchError(f"figure {name} was not printed")
    return figures[name]


def phasor(figures, code, name, band):
    return complex(need(figures, f"code{code}_{name}_{band}_re"),
                   need(figures, f"code{code}_{name}_{band}_im"))


def linear_phase(figures, name, code=15):
    """dc gain at 1 kHz and the phase gained by 1.5 MHz, both at the given code."""
    low = phasor(figures, code, name, "low")
    high = phasor(figures, code, name, "high")
    return abs(low), math.degrees(cmath.phase(high / low))


def bank(figures, output):
    """Per-LSB current gain at code 1 and each bit's weight against it."""
    lsb = phasor(figures, 1, f"alpha_{output}", "low")
    weights = [abs(phasor(figures, 2**bit, f"alpha_{output}", "low") / lsb) for bit in range(4)]
    _, phase = linear_phase(figures, f"alpha_{output}")
    conductance = [phasor(figures, code, f"y_{output}", "low").real for code in (1, 15)]
    capacitance = phasor(figures, 15, f"y_{output}", "high").imag / (2 * math.pi * F_REF_HZ)
    return ({"dc": abs(lsb), "phase_deg": phase}, weights, conductance, capacitance)


def conveyor_params(figures, outputs):
    r_load = phasor(figures, 15, "r_load", "low").real
    r_x = phasor(figures, 15, "r_out", "low").real
    tree = {"r_x_ohm": r_x}
    for name in ("y1", "y2"):
        tree[f"c_{name}_f"] = phasor(figures, 15, f"y_{name}", "high").imag / (2 * math.pi * F_REF_HZ)

    # The block reads V(X) across its resistor; the model wants the open-circuit gain.
    for name in ("beta_y1", "beta_y2"):
        loaded, phase = linear_phase(figures, name)
        tree[name] = {"dc": loaded * (r_load + r_x) / r_load, "phase_deg": phase}
    for output in outputs:
        alpha, weights, conductance, capacitance = bank(figures, output)
        tree[f"alpha_{output}"] = alpha
        tree[f"weights_{output}"] = weights
        tree[f"g_{output}_s"] = conductance
        tree[f"c_{output}_f"] = capacitance
    return tree, r_load


def build_params(env, conveyor, passives, loads, noise_freq, zp, zn):
    # One conveyor block stands for both. Conveyor 1's Z- bank is off in the filter and unused here.
    # Every unit of the R0 bank hangs on out whatever the code, so its capacitance at code 15 serves all.
    second, r_load = conveyor_params(conveyor, ("zp", "zn"))
    first, _ = conveyor_params(conveyor, ("zp",))
    return {
        "corner": env["SIGNOFF_CORNER"],
        "source": "extracted section and leaves",
        "f_ref_hz": F_REF_HZ,
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "passives": {
            "rs_ohm": SOURCE_OHM,
            "r1_ohm": r_load,
            "r3_ohm": r_load,
            "rc_ohm": need(passives, "rc_ohm"),
            "c2_f": need(passives, "c2_f"),
            "c0_f": need(passives, "c0_f"),
            "cload_f": LOAD_F,
            "r0_unit_ohm": need(passives, "r0_code1_ohm"),
            "rvcm_ohm": VCM_OHM,
            "c_n1_f": loads["c_n1_f"],
            "c_n2_f": loads["c_n2_f"] + need(passives, "r0_code15_f"),
            "c_c2_f": loads["c_c2_f"],
        },
        "conveyor1": first,
        "conveyor2": second,
        "noise": {"freq_hz": noise_freq, "zp_a2_per_hz": zp, "zn_a2_per_hz": zn},
    }


# report

def print_codes(rows):
    for code, f0, q, peaking_db in rows:
        print(f"model code {code} f0 {f0 / 1e3:.2f} kHz q {q:.4f} peaking {peaking_db:.3f} dB")


def agreement(f0_model, q_model, filter_figures):
    """Prints the model's and the filter's f0 and Q at code 15, and returns the f0 error in %."""
    f0_filter = need(filter_figures, "filter_f0_khz") * 1e3
    print(f"model_f0_code15_khz = {f0_model / 1e3:.6g}")
    print(f"filter_f0_code15_khz = {f0_filter / 1e3:.6g}")
    print(f"model_q_code15 = {q_model:.6g}")
    print(f"filter_q_code15 = {need(filter_figures, 'filter_q'):.6g}")
    return 100 * abs(f0_model / f0_filter - 1)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    parents = parents_without_includes(folder)
    loads = section_loads(env["SIGNOFF_NETLIST"])
    for name, value in loads.items():
        print(f"section wiring {name} {value * 1e15:.2f} fF")

    # The conveyor blocks carry the X node's wiring, which the filter's X loops see.
    figures = {}
    for name in DECKS:
        values = {"x_wire": loads["c_x_f"]} if name in X_DECKS else {}
        figures[name] = simulate(name, env, parents, values)
    noise_folder = figures["model_noise"][0]
    noise_freq, zp = read_spectrum(noise_folder / "model_noise_zp.txt")
    zn_freq, zn = read_spectrum(noise_folder / "model_noise_zn.txt")
    if zn_freq != noise_freq:
        raise BenchError("the Z+ and Z- noise spectra have different frequencies")

    params = build_params(env, figures["model_conveyor"][1], figures["model_passives"][1], loads,
                          noise_freq, zp, zn)
    path = folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    params = ladder.load_params(path)

    print_codes(ladder.predict(params))

    # the agreement at code 15
    filter_figures = figures["model_filter"][1]
    f0_model, q_model, _ = ladder.cutoff(params, 15)
    error = agreement(f0_model, q_model, filter_figures)
    print(f"f0_error_pct = {error:.6g}")

    # noise at code 15
    noise = ladder.output_noise(params)
    for name, value in sorted(noise["contributors"].items(), key=lambda item: -item[1]):
        print(f"model noise {name} {value:.2f} uVrms")
    print(f"largest noise contributor: {noise['largest']}")
    print(f"noise_model_uvrms = {noise['total_uvrms']:.6g}")
    print(f"noise_filter_uvrms = {need(filter_figures, 'filter_noise_uvrms'):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
