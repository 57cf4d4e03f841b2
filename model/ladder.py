"""Small-signal model of the nippy-tune ladder: cutoff, Q, peaking and output noise for each code."""

import json
import math
import sys
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np
from scipy import constants, optimize

CODES = range(1, 16)
FULL_CODE = 15
ROOM_K = 300.15
SWEEP_LOW_HZ = 1e3
SWEEP_HIGH_HZ = 100e6
POINTS_PER_DECADE = 200
HALF_POWER = 1 / math.sqrt(2)

N1, N2, C2, VCM = 0, 1, 2, 3
NODE = {"n1": N1, "n2": N2, "c2": C2, "vcm": VCM}

PASSIVES = {
    "rs_ohm": 0.0,
    "r1_ohm": None,
    "r3_ohm": None,
    "rc_ohm": 0.0,
    "c2_f": None,
    "c0_f": None,
    "cload_f": 0.0,
    "r0_unit_ohm": None,
}
# optional: wiring, the R0 bank's own capacitance and the like on each node
NODE_CAPACITANCE = ("c_n1_f", "c_n2_f", "c_c2_f")
# optional: the source resistance of vcm, 0 where vcm is ideal
VCM_SOURCE = ("rvcm_ohm",)
# optional: input capacitance of each Y pin
Y_CAPACITANCE = ("c_y1_f", "c_y2_f")
GAINS = {
    "conveyor1": ("beta_y1", "beta_y2", "alpha_zp"),
    "conveyor2": ("beta_y1", "beta_y2", "alpha_zp", "alpha_zn"),
}
BANKS = {
    "conveyor1": (("weights_zp", "g_zp_s"),),
    "conveyor2": (("weights_zp", "g_zp_s"), ("weights_zn", "g_zn_s")),
}
NOISE_TABLES = ("zp_a2_per_hz", "zn_a2_per_hz")


# parameter file

def _number(tree, key, path, minimum=None, above=None):
    name = f"{path}.{key}" if path else key
    if not isinstance(tree, dict) or key not in tree:
        raise ValueError(f"{name}: missing")
    value = tree[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: not a number ({value!r})")
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite ({value!r})")
    if minimum is not None and value < minimum:
        raise ValueError(f"{name}: below {minimum} ({value!r})")
    if above is not None and value <= above:
        raise ValueError(f"{name}: must exceed {above} ({value!r})")
    return float(value)


def _section(tree, key, path=""):
    name = f"{path}.{key}" if path else key
    if key not in tree:
        raise ValueError(f"{name}: missing")
    if not isinstance(tree[key], dict):
        raise ValueError(f"{name}: not an object")
    return tree[key]


def _numbers(tree, key, path, length=None, minimum=None):
    name = f"{path}.{key}"
    if key not in tree:
        raise ValueError(f"{name}: missing")
    values = tree[key]
    if not isinstance(values, list):
        raise ValueError(f"{name}: not a list")
    if length is not None and len(values) != length:
        raise ValueError(f"{name}: needs {length} values, has {len(values)}")
    return [_number({str(index): value}, str(index), name, minimum)
            for index, value in enumerate(values)]


def check_header(params):
    if not isinstance(params, dict):
        raise ValueError("parameter file: top level is not an object")

    for key in ("corner", "source"):
        if key not in params:
            raise ValueError(f"{key}: missing")
        if not isinstance(params[key], str):
            raise ValueError(f"{key}: not a string")
    _number(params, "f_ref_hz", "", above=0)
    if "temp_c" in params:
        _number(params, "temp_c", "", minimum=-273.15)


def check_passives(params, required, node_capacitance):
    passives = _section(params, "passives")
    for key, minimum in required.items():
        if minimum is None:
            _number(passives, key, "passives", above=0)
        else:
            _number(passives, key, "passives", minimum=minimum)
    for key in node_capacitance:
        if key in passives:
            _number(passives, key, "passives", minimum=0)


def check_conveyor(params, conveyor, gains, banks):
    tree = _section(params, conveyor)
    for key in gains:
        gain = _section(tree, key, conveyor)
        _number(gain, "dc", f"{conveyor}.{key}")
        _number(gain, "phase_deg", f"{conveyor}.{key}")
    _number(tree, "r_x_ohm", conveyor, minimum=0)
    for key in Y_CAPACITANCE:
        if key in tree:
            _number(tree, key, conveyor, minimum=0)
    for weights, conductance in banks:
        _numbers(tree, weights, conveyor, length=4)
        _numbers(tree, conductance, conveyor, length=2)
        capacitance = conductance.replace("g_", "c_").replace("_s", "_f")
        if capacitance in tree:
            _number(tree, capacitance, conveyor, minimum=0)


def check_swapped(params, conveyor):
    swapped = params[conveyor].get("swapped", False)
    if not isinstance(swapped, bool):
        raise ValueError(f"{conveyor}.swapped: not true or false")


def validate(params):
    check_header(params)
    check_passives(params, PASSIVES, NODE_CAPACITANCE + VCM_SOURCE)
    for conveyor, gains in GAINS.items():
        check_conveyor(params, conveyor, gains, BANKS[conveyor])
    check_swapped(params, "conveyor2")

    if "noise" in params:
        noise = _section(params, "noise")
        freq = _numbers(noise, "freq_hz", "noise", minimum=0)
        if len(freq) < 2 or min(freq) <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
            raise ValueError("noise.freq_hz: needs two or more positive, rising frequencies")
        for key in NOISE_TABLES:
            _numbers(noise, key, "noise", length=len(freq), minimum=0)
    return params


def load_params(path, check=validate):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: bad JSON ({error})") from None
    return check(params)


def ideal_conveyor(code_gain, *outputs):
    tree = {
        "beta_y1": {"dc": 1.0, "phase_deg": 0.0},
        "beta_y2": {"dc": 1.0, "phase_deg": 0.0},
        "r_x_ohm": 0.0,
    }
    for output in outputs:
        tree[f"alpha_{output}"] = {"dc": code_gain, "phase_deg": 0.0}
        tree[f"weights_{output}"] = [1.0, 2.0, 4.0, 8.0]
        tree[f"g_{output}_s"] = [0.0, 0.0]
    return tree


def ideal_params(r, c0, code_gain=1.0):
    return {
        "corner": "ideal",
        "source": "ideal",
        "f_ref_hz": 1.5e6,
        "passives": {
            "rs_ohm": 0.0,
            "r1_ohm": r,
            "r3_ohm": r,
            "rc_ohm": 0.0,
            "c2_f": c0,
            "c0_f": c0,
            "cload_f": 0.0,
            "r0_unit_ohm": r / math.sqrt(2),
        },
        "conveyor1": ideal_conveyor(code_gain, "zp"),
        "conveyor2": ideal_conveyor(code_gain, "zp", "zn"),
        "noise": {"freq_hz": [1.0, 1e9], "zp_a2_per_hz": [0.0, 0.0], "zn_a2_per_hz": [0.0, 0.0]},
    }


# element laws

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise ValueError(f"code {code!r}: must be an integer from 1 to 15")


def gain(spec, s, f_ref, phase=True):
    """dc gain with a linear phase, spec["phase_deg"] at f_ref, written as exp(s tau)."""
    if not phase:
        return spec["dc"] * np.ones_like(s)
    tau = math.radians(spec["phase_deg"]) / (2 * math.pi * f_ref)
    return spec["dc"] * np.exp(s * tau)


def bank_weight(weights, code):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def output_conductance(g, code):
    return g[0] + (g[1] - g[0]) * (code - 1) / 14


def transconductance(conveyor, output, resistor_ohm, code, s, f_ref, phase=True):
    """Z current per volt of X drive, with the X resistor and the conveyor's own X resistance."""
    return (gain(conveyor[f"alpha_{output}"], s, f_ref, phase)
            * bank_weight(conveyor[f"weights_{output}"], code)
            / (resistor_ohm + conveyor["r_x_ohm"]))


def z_admittance(conveyor, output, code, s):
    """g + s C of a Z pin, with no capacitance where the file gives none."""
    return (output_conductance(conveyor[f"g_{output}_s"], code)
            + s * conveyor.get(f"c_{output}_f", 0.0))


def c2_branch(passives, s):
    return s * passives["c2_f"] / (1 + s * passives["rc_ohm"] * passives["c2_f"])


def conveyor2_pins(params):
    """Nodes that Z2+ delivers into and Z2- draws from."""
    if params["conveyor2"].get("swapped", False):
        return N1, N2
    return N2, N1


# nodal equations

def stamp_branch(y, a, b, g):
    """A two-terminal admittance g (one value per frequency, or one for all) between nodes a and b."""
    y[:, a, a] += g
    y[:, b, b] += g
    y[:, a, b] -= g
    y[:, b, a] -= g


def close_vcm_loop(y, rvcm_ohm):
    """Turns the vcm row into the fixture's source loop, V_vcm + Rvcm (currents leaving vcm) = 0."""
    y[:, VCM, :] *= rvcm_ohm
    y[:, VCM, VCM] += 1


def ladder_admittance(params, code, s, phase=True):
    """Currents leaving n1, n2, c2 and vcm through everything but the source, per volt at each node.

    Each conveyor's X current is i = (b1 V_y1 - b2 V_y2) / (R + r_x), returned into vcm through
    its resistor: i1 = (b11 V_n1 - b12 V_n2) / (R1 + r_x) and i2 = (b21 V_c2 - b22 V_vcm) / (R3 + r_x).
    A Z pin carries a N i. With Z2+ on n2 and Z2- on n1 (a swapped pair exchanges the two nodes):

    c2:  (Y_C2 + y1+) V_c2 - a1+ N i1 = 0
    n2:  (s (C0 + Cload) + y2+) V_n2 + G0 (V_n2 - V_vcm) - a2+ N i2 = 0
    n1:  y2- V_n1 + a2- N i2 = current from the source
    vcm: V_vcm + Rvcm (G0 (V_vcm - V_n2) - i1 - i2) = 0

    with G0 = N / R0u. Each Z pin's y is g + s C, and every node but vcm also carries its wiring
    and Y-pin capacitance. The vcm row is the source loop of the fixture's vcm, so Rvcm = 0 (an
    ideal vcm) needs no special case.
    """
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    passives = params["passives"]
    first = params["conveyor1"]
    second = params["conveyor2"]
    f_ref = params["f_ref_hz"]

    # conveyor 1, X follows n1 - n2 across R1
    beta11 = gain(first["beta_y1"], s, f_ref, phase)
    beta12 = gain(first["beta_y2"], s, f_ref, phase)
    gm1_zp = transconductance(first, "zp", passives["r1_ohm"], code, s, f_ref, phase)

    # conveyor 2, X follows c2 across R3 with Y2 on vcm
    beta21 = gain(second["beta_y1"], s, f_ref, phase)
    beta22 = gain(second["beta_y2"], s, f_ref, phase)
    gm2_zp = transconductance(second, "zp", passives["r3_ohm"], code, s, f_ref, phase)
    gm2_zn = transconductance(second, "zn", passives["r3_ohm"], code, s, f_ref, phase)

    y = np.zeros((s.size, 4, 4), dtype=complex)

    # passives, with the R0 bank from n2 to vcm
    y[:, N2, N2] += s * (passives["c0_f"] + passives["cload_f"])
    stamp_branch(y, N2, VCM, code / passives["r0_unit_ohm"])
    y[:, C2, C2] += c2_branch(passives, s)
    for node, key in zip((N1, N2, C2), NODE_CAPACITANCE):
        y[:, node, node] += s * passives.get(key, 0.0)

    # Y pins: conveyor 1 on n1 and n2, conveyor 2 on c2
    y[:, N1, N1] += s * first.get("c_y1_f", 0.0)
    y[:, N2, N2] += s * first.get("c_y2_f", 0.0)
    y[:, C2, C2] += s * second.get("c_y1_f", 0.0)

    # conveyor 1 Z+ into c2
    y[:, C2, N1] -= gm1_zp * beta11
    y[:, C2, N2] += gm1_zp * beta12
    y[:, C2, C2] += z_admittance(first, "zp", code, s)

    # conveyor 2 Z+ delivers, Z- draws
    delivered, drawn = conveyor2_pins(params)
    y[:, delivered, C2] -= gm2_zp * beta21
    y[:, drawn, C2] += gm2_zn * beta21
    y[:, delivered, VCM] += gm2_zp * beta22
    y[:, drawn, VCM] -= gm2_zn * beta22
    y[:, delivered, delivered] += z_admittance(second, "zp", code, s)
    y[:, drawn, drawn] += z_admittance(second, "zn", code, s)

    # both X currents return into vcm through R1 and R3
    g_x1 = 1 / (passives["r1_ohm"] + first["r_x_ohm"])
    g_x2 = 1 / (passives["r3_ohm"] + second["r_x_ohm"])
    y[:, VCM, N1] -= g_x1 * beta11
    y[:, VCM, N2] += g_x1 * beta12
    y[:, VCM, C2] -= g_x2 * beta21
    y[:, VCM, VCM] += g_x2 * beta22

    close_vcm_loop(y, passives.get("rvcm_ohm", 0.0))
    return y


def lowpass_scale(params, code):
    passives = params["passives"]
    return code / math.sqrt(passives["r1_ohm"] * passives["r3_ohm"] * passives["c2_f"]
                            * passives["c0_f"])


class Section(NamedTuple):
    """A ladder's nodal equations, the span its poles are sought over, and their count."""
    admittance: Callable
    natural_scale: Callable
    degree: int


# det(M) (1 + s rc C2) of the low-pass ladder is taken as a quadratic in s
LOWPASS = Section(ladder_admittance, lowpass_scale, 2)


def nodal_matrix(params, code, s, phase=True, section=LOWPASS):
    # The source loop V_n1 + Rs I_n1 = V_in takes the n1 row, so Rs = 0 needs no special case.
    # A current i injected at n1 then enters this row as Rs i.
    matrix = section.admittance(params, code, s, phase)
    matrix[:, N1, :] *= params["passives"]["rs_ohm"]
    matrix[:, N1, N1] += 1
    return matrix


def node_voltages(params, code, freq, section=LOWPASS):
    """V(n1), V(n2), V(c2) per volt at vin (column n1) and per ampere into n2 and c2."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    matrix = nodal_matrix(params, code, 2j * np.pi * freq, section=section)
    drive = np.broadcast_to(np.eye(matrix.shape[-1], dtype=complex), matrix.shape)
    return np.linalg.solve(matrix, drive)


def response(params, code, freq, section=LOWPASS):
    check_code(code)
    return node_voltages(params, code, freq, section)[:, N2, N1]


# stability

def natural_frequencies(params, code, section=LOWPASS):
    """Poles of the ladder in rad/s, taken with the dc gains.

    The measured phases describe the band only, so they are left out here where a
    delay would add poles of its own.
    """
    check_code(code)
    passives = params["passives"]
    scale = section.natural_scale(params, code)
    x = np.linspace(-1.0, 1.0, max(5, section.degree + 1))
    s = x * scale
    determinant = np.linalg.det(nodal_matrix(params, code, s, False, section)).real
    characteristic = determinant * (1 + s * passives["rc_ohm"] * passives["c2_f"])
    coefficients = np.polyfit(x, characteristic, section.degree)
    coefficients = np.trim_zeros(np.where(
        np.abs(coefficients) > 1e-9 * np.abs(coefficients).max(), coefficients, 0.0), "f")
    return np.roots(coefficients) * scale


def check_stable(params, code, section=LOWPASS):
    poles = natural_frequencies(params, code, section)
    unstable = poles[poles.real > 0]
    if unstable.size:
        pole_hz = abs(unstable[0]) / (2 * math.pi)
        raise ValueError(f"code {code}: no -3 dB point, the ladder is unstable "
                         f"(right-half-plane pole near {pole_hz:.4g} Hz)")


# cutoff, Q and peaking

def log_grid(f_low, f_high, per_decade=POINTS_PER_DECADE):
    count = int(math.ceil(per_decade * math.log10(f_high / f_low))) + 1
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def crossing(curve, target, freq, index):
    """Where curve(f) passes target between freq[index - 1] and freq[index]."""
    return optimize.brentq(lambda f: curve(f) - target, freq[index - 1], freq[index],
                           xtol=1e-9, rtol=1e-12)


def peaking(magnitude, freq, relative):
    """Largest relative gain in dB, refined between the grid points around the top one."""
    index = int(np.argmax(relative))
    peak = relative[index]
    if 0 < index < freq.size - 1 and peak > 1:
        best = optimize.minimize_scalar(
            lambda x: -magnitude(10**x),
            bounds=(math.log10(freq[index - 1]), math.log10(freq[index + 1])),
            method="bounded", options={"xatol": 1e-7})
        peak = max(peak, -best.fun)
    return max(0.0, 20 * math.log10(peak))


def cutoff(params, code):
    check_stable(params, code)
    freq = log_grid(SWEEP_LOW_HZ, SWEEP_HIGH_HZ)
    h = response(params, code, freq)
    reference = abs(h[0])

    def magnitude(f):
        return abs(response(params, code, f)[0]) / reference

    def phase(f):
        return np.angle(response(params, code, f)[0])

    # -3 dB point
    relative = np.abs(h) / reference
    below = np.flatnonzero(relative < HALF_POWER)
    if below.size == 0:
        raise ValueError(f"code {code}: no -3 dB point below {SWEEP_HIGH_HZ:.3g} Hz")
    f0 = crossing(magnitude, HALF_POWER, freq, below[0])

    # Q at the -90 degree point
    lagging = np.flatnonzero(np.unwrap(np.angle(h)) <= -np.pi / 2)
    if lagging.size == 0 or lagging[0] == 0:
        raise ValueError(f"code {code}: no -90 degree point below {SWEEP_HIGH_HZ:.3g} Hz")
    q = magnitude(crossing(phase, -np.pi / 2, freq, lagging[0]))

    return f0, q, peaking(magnitude, freq, relative)


def predict(params):
    return [(code, *cutoff(params, code)) for code in CODES]


# noise

def temperature(params, temp_k=None):
    if temp_k is not None:
        return float(temp_k)
    if "temp_c" in params:
        return params["temp_c"] + 273.15
    return ROOM_K


def table_density(noise, key, freq):
    table_freq = np.asarray(noise["freq_hz"], dtype=float)
    table = np.asarray(noise[key], dtype=float)

    # log-log where every entry is positive, held flat beyond the table's ends
    if np.all(table > 0):
        return np.exp(np.interp(np.log(freq), np.log(table_freq), np.log(table)))
    return np.interp(np.log(freq), np.log(table_freq), table)


def noise_densities(params, code, freq, temp_k=None):
    """Output noise density at out (V^2/Hz) from each source."""
    check_code(code)
    if "noise" not in params:
        raise ValueError("noise: missing, the output noise needs the conveyors' Z noise")
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    passives = params["passives"]
    four_kt = 4 * constants.k * temperature(params, temp_k)

    # transfer to out from vin and from a unit current at each node
    voltages = node_voltages(params, code, freq)[:, N2, :]
    voltage_gain = voltages[:, N1]
    # A current into vcm enters its source loop as Rvcm times the current.
    to_out = {
        N1: passives["rs_ohm"] * voltage_gain,
        N2: voltages[:, N2],
        C2: voltages[:, C2],
        VCM: passives.get("rvcm_ohm", 0.0) * voltages[:, VCM],
    }

    # Z noise tables
    # Every part but the units' own noise reaches Z through the bank gain, so the densities
    # taken at code 15 are scaled by (N / 15)^2 at other codes.
    bank_scale = (code / FULL_CODE) ** 2
    zp = table_density(params["noise"], "zp_a2_per_hz", freq) * bank_scale
    zn = table_density(params["noise"], "zn_a2_per_hz", freq) * bank_scale

    # Z2- and Z2+ share the output pair, so their noise is partly correlated. They are added
    # in power because Z2- reaches out only through the 100 ohm source.
    delivered, drawn = conveyor2_pins(params)
    branch = c2_branch(passives, 2j * np.pi * freq)
    return {
        "conveyor1_zp": zp * np.abs(to_out[C2]) ** 2,
        "conveyor2_zp": zp * np.abs(to_out[delivered]) ** 2,
        "conveyor2_zn": zn * np.abs(to_out[drawn]) ** 2,
        "rs": four_kt * passives["rs_ohm"] * np.abs(voltage_gain) ** 2,
        "r0": four_kt * code / passives["r0_unit_ohm"] * np.abs(to_out[N2] - to_out[VCM]) ** 2,
        "rc": four_kt * passives["rc_ohm"] * np.abs(branch) ** 2 * np.abs(to_out[C2]) ** 2,
    }


def output_noise(params, code=FULL_CODE, f_low=100.0, f_high=1.5e6, temp_k=None):
    freq = log_grid(f_low, f_high)
    densities = noise_densities(params, code, freq, temp_k)
    contributors = {name: 1e6 * math.sqrt(np.trapezoid(density, freq))
                    for name, density in densities.items()}
    total = math.sqrt(sum(value**2 for value in contributors.values()))
    return {
        "total_uvrms": total,
        "contributors": contributors,
        "largest": max(contributors, key=contributors.get),
    }


# command line

def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m model.ladder PARAMS.json")
    try:
        params = load_params(argv[1])
        rows = predict(params)
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None

    for code, f0, q, peaking_db in rows:
        print(f"code {code} f0_khz {f0 / 1e3:.3f} q {q:.4f} peaking_db {peaking_db:.3f}")

    if "noise" in params:
        noise = output_noise(params)
        for name, value in noise["contributors"].items():
            print(f"noise {name} uvrms {value:.2f}")
        print(f"noise total uvrms {noise['total_uvrms']:.2f} largest {noise['largest']}")


if __name__ == "__main__":
    main(sys.argv)
