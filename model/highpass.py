"""Small-signal model of the nippy-tune high-pass section: series Cs into a grounded inductor."""

import math

import numpy as np

from model import ladder
from model.ladder import C2, HALF_POWER, gain, transconductance, z_admittance

IN, OUT = ladder.N1, ladder.N2
VCM = ladder.VCM
SWEEP_HIGH_HZ = 30e6
PASSBAND_HZ_PER_CODE = 500e3
# two low-pass R0 banks side by side
R0_BANKS = 2

PASSIVES = {
    "rs_ohm": 0.0,
    "cs_f": None,
    "r1_ohm": None,
    "r3_ohm": None,
    "rc_ohm": 0.0,
    "c2_f": None,
    "cload_f": 0.0,
    "r0_unit_ohm": None,
    "rvcm_ohm": 0.0,
}
# optional: Cs bottom plate on in, wiring and the R0 banks' own capacitance on out, wiring on c2
NODE_CAPACITANCE = ("c_in_f", "c_out_f", "c_c2_f")
GAINS = {
    "conveyor1": ("beta_y1", "beta_y2", "alpha_zp"),
    "conveyor2": ("beta_y1", "beta_y2", "alpha_zp"),
}
BANKS = {
    "conveyor1": (("weights_zp", "g_zp_s"),),
    "conveyor2": (("weights_zp", "g_zp_s"),),
}


# parameter file

def validate(params):
    ladder.check_header(params)
    if params.get("section") != "highpass":
        raise ValueError(f"section: must be \"highpass\" ({params.get('section')!r})")
    ladder.check_passives(params, PASSIVES, NODE_CAPACITANCE)
    for conveyor, gains in GAINS.items():
        ladder.check_conveyor(params, conveyor, gains, BANKS[conveyor])
    ladder.check_swapped(params, "conveyor1")
    return params


def load_params(path):
    return ladder.load_params(path, validate)


def ideal_params(r, c2, cs, r0_unit, code_gain=0.5):
    return {
        "section": "highpass",
        "corner": "ideal",
        "source": "ideal",
        "f_ref_hz": 1.5e6,
        "passives": {
            "rs_ohm": 0.0,
            "cs_f": cs,
            "r1_ohm": r,
            "r3_ohm": r,
            "rc_ohm": 0.0,
            "c2_f": c2,
            "cload_f": 0.0,
            "r0_unit_ohm": r0_unit,
            "rvcm_ohm": 0.0,
        },
        "conveyor1": ladder.ideal_conveyor(code_gain, "zp"),
        "conveyor2": ladder.ideal_conveyor(code_gain, "zp"),
    }


# nodal equations

def y_pins(params):
    """Nodes on Y1 and Y2 of each conveyor."""
    first = (OUT, VCM) if params["conveyor1"].get("swapped", False) else (VCM, OUT)
    return {"conveyor1": first, "conveyor2": (C2, VCM)}


def admittance(params, code, s, phase=True):
    """Currents leaving in, out, c2 and vcm through all but the source, per volt at each node.

    Each conveyor's X current is i = (b1 V_y1 - b2 V_y2) / (R + r_x), returned into vcm through
    its resistor, and its Z+ delivers a N i from the supply. With Y1 of conveyor 1 on vcm and Y2
    on out (a swapped pair exchanges the two):

    in:   s Cs (V_in - V_out) = current from the source
    out:  (s (Cs + Cload) + y2+) V_out + G0 (V_out - V_vcm) - s Cs V_in - a2 N i2 = 0
    c2:   (Y_C2 + y1+) V_c2 - a1 N i1 = 0
    vcm:  V_vcm + Rvcm (G0 (V_vcm - V_out) - i1 - i2) = 0

    with G0 = 2 N / R0u for the two R0 banks. Each Z pin's y is g + s C, and every node also
    carries its wiring and Y-pin capacitance. The vcm row is the source loop of the fixture's
    vcm, so Rvcm = 0 needs no special case.
    """
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    passives = params["passives"]
    f_ref = params["f_ref_hz"]

    y = np.zeros((s.size, 4, 4), dtype=complex)

    # passives
    ladder.stamp_branch(y, IN, OUT, s * passives["cs_f"])
    y[:, OUT, OUT] += s * passives["cload_f"]
    y[:, C2, C2] += ladder.c2_branch(passives, s)
    for node, key in zip((IN, OUT, C2), NODE_CAPACITANCE):
        y[:, node, node] += s * passives.get(key, 0.0)

    # R0 pair from out to vcm
    ladder.stamp_branch(y, OUT, VCM, R0_BANKS * code / passives["r0_unit_ohm"])

    # conveyors, Z+ of conveyor 1 into c2 and of conveyor 2 into out
    for conveyor, resistor, output in (("conveyor1", "r1_ohm", C2), ("conveyor2", "r3_ohm", OUT)):
        tree = params[conveyor]
        gm = transconductance(tree, "zp", passives[resistor], code, s, f_ref, phase)
        g_x = 1 / (passives[resistor] + tree["r_x_ohm"])
        for node, pin, sign in zip(y_pins(params)[conveyor], ("y1", "y2"), (1, -1)):
            beta = sign * gain(tree[f"beta_{pin}"], s, f_ref, phase)
            y[:, output, node] -= gm * beta
            y[:, VCM, node] -= g_x * beta
            y[:, node, node] += s * tree.get(f"c_{pin}_f", 0.0)
        y[:, output, output] += z_admittance(tree, "zp", code, s)

    ladder.close_vcm_loop(y, passives["rvcm_ohm"])
    return y


def natural_scale(params, code):
    passives = params["passives"]
    return code / (2 * math.sqrt(passives["r1_ohm"] * passives["r3_ohm"] * passives["c2_f"]
                                 * passives["cs_f"]))


# det(M) (1 + s rc C2) is a quintic in s, which six points fix exactly
HIGHPASS = ladder.Section(admittance, natural_scale, 5)


def response(params, code, freq):
    return ladder.response(params, code, freq, HIGHPASS)


def natural_frequencies(params, code):
    return ladder.natural_frequencies(params, code, HIGHPASS)


# cutoff, Q and peaking

def cutoff(params, code):
    """f0, Q and peaking against the gain at N x 500 kHz, read as benches/hp_ac.spice reads them."""
    ladder.check_stable(params, code, HIGHPASS)
    reference = abs(response(params, code, code * PASSBAND_HZ_PER_CODE)[0])
    freq = ladder.log_grid(ladder.SWEEP_LOW_HZ, SWEEP_HIGH_HZ)
    h = response(params, code, freq)

    def magnitude(f):
        return abs(response(params, code, f)[0]) / reference

    def phase(f):
        return np.angle(response(params, code, f)[0])

    # -3 dB point, the first one on the rising side
    relative = np.abs(h) / reference
    rising = np.flatnonzero((relative[:-1] < HALF_POWER) & (relative[1:] >= HALF_POWER))
    if rising.size == 0:
        raise ValueError(f"code {code}: no rising -3 dB point from "
                         f"{ladder.SWEEP_LOW_HZ:.3g} to {SWEEP_HIGH_HZ:.3g} Hz")
    f0 = ladder.crossing(magnitude, HALF_POWER, freq, rising[0] + 1)

    # Q at the +90 degree point
    # The phase starts near +180 degrees, so a first point that wrapped to -180 is moved up a turn.
    unwrapped = np.unwrap(np.angle(h))
    if unwrapped[0] < 0:
        unwrapped += 2 * np.pi
    leading = np.flatnonzero(unwrapped <= np.pi / 2)
    if leading.size == 0 or leading[0] == 0:
        raise ValueError(f"code {code}: no +90 degree point below {SWEEP_HIGH_HZ:.3g} Hz")
    q = magnitude(ladder.crossing(phase, np.pi / 2, freq, leading[0]))

    return f0, q, ladder.peaking(magnitude, freq, relative)


def predict(params):
    return [(code, *cutoff(params, code)) for code in ladder.CODES]
