"""Known-answer tests for the high-pass section's model."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import highpass  # noqa: E402

R = 26.4e3
CS = 40e-12
CLOAD = 2e-12
CT = CS + CLOAD
# C2 puts the natural frequency at N x 100 kHz, the nominal cutoff that benches/hp_ac.spice assumes
C2 = 1 / (CT * (4 * math.pi * R * 100e3) ** 2)
BUTTERWORTH_Q = 1 / math.sqrt(2)
# benches/hp_ac.spice: passband gain at N x 500 kHz, sweep from 1 kHz to 30 MHz
PASSBAND_HZ_PER_CODE = 500e3
SWEEP_HIGH_HZ = 30e6


def r0_unit_for(q, ct=CT):
    """R0u that gives Q = R0 sqrt(Ct / L) with R0 = R0u / (2 N) and L = 4 R^2 C2 / N^2."""
    return 4 * q * R * math.sqrt(C2 / ct)


def ideal():
    params = highpass.ideal_params(R, C2, CS, r0_unit_for(BUTTERWORTH_Q))
    params["passives"]["cload_f"] = CLOAD
    return params


def nominal():
    params = ideal()
    params["passives"].update(rs_ohm=100.0, rc_ohm=640.0, c_in_f=0.6e-12, c_out_f=0.2e-12,
                              c_c2_f=50e-15)
    for conveyor in (params["conveyor1"], params["conveyor2"]):
        conveyor["r_x_ohm"] = 30.0
        conveyor["beta_y1"]["phase_deg"] = -3.0
        conveyor["beta_y2"]["phase_deg"] = -3.0
        conveyor["alpha_zp"]["phase_deg"] = 0.5
        conveyor["g_zp_s"] = [1e-8, 1e-7]
        conveyor["c_zp_f"] = 120e-15
        conveyor["c_y1_f"] = 30e-15
        conveyor["c_y2_f"] = 20e-15
    return params


def natural_hz(code, scale=1.0, ct=CT):
    """1 / (2 pi sqrt(L Ct)) with L = 4 R^2 C2 / (scale N^2)."""
    inductance = 4 * R**2 * C2 / (scale * code**2)
    return 1 / (2 * math.pi * math.sqrt(inductance * ct))


def ideal_q(code, scale=1.0, r0_scale=1.0, ct=CT):
    inductance = 4 * R**2 * C2 / (scale * code**2)
    r0 = r0_scale * r0_unit_for(BUTTERWORTH_Q) / (2 * code)
    return r0 * math.sqrt(ct / inductance)


def section(f, natural, q, passband=CS / CT):
    """Ideal second-order high-pass response."""
    x = 1j * np.asarray(f, dtype=float) / natural
    return passband * x**2 / (x**2 + x / q + 1)


def bench_reading(code, natural, q):
    """f0, Q and peaking as benches/hp_ac.spice reads them, from the ideal response."""
    reference = abs(section(code * PASSBAND_HZ_PER_CODE, natural, q))

    def relative(f):
        return abs(section(f, natural, q)) / reference

    f0 = optimize.brentq(lambda f: relative(f) - 1 / math.sqrt(2), natural / 10, natural * 3,
                         xtol=1e-9, rtol=1e-13)
    # the phase passes +90 degrees exactly at the natural frequency
    peak = max(relative(SWEEP_HIGH_HZ), 1.0)
    if q > BUTTERWORTH_Q:
        peak_hz = natural / math.sqrt(1 - 1 / (2 * q**2))
        peak = max(peak, relative(peak_hz))
    return f0, relative(natural), 20 * math.log10(peak)


# ideal section

@pytest.mark.parametrize("code", [1, 2, 4, 8, 15])
def test_ideal_section_known_answers(code):
    params = ideal()
    natural = natural_hz(code)
    assert natural == pytest.approx(code / (4 * math.pi * R * math.sqrt(C2 * CT)), rel=1e-12)
    assert natural == pytest.approx(code * 100e3, rel=1e-12)

    poles = highpass.natural_frequencies(params, code)
    assert np.abs(poles) / (2 * math.pi) == pytest.approx([natural, natural], rel=1e-9)

    f0, q, peaking_db = highpass.cutoff(params, code)
    expected_f0, expected_q, expected_peaking = bench_reading(code, natural, BUTTERWORTH_Q)
    assert f0 == pytest.approx(expected_f0, rel=1e-7)
    assert q == pytest.approx(expected_q, rel=1e-7)
    assert peaking_db == pytest.approx(expected_peaking, abs=1e-6)

    # The passband reference sits at five times the natural frequency, which moves the
    # -3 dB point and Q by under 0.1%.
    assert f0 == pytest.approx(natural, rel=1e-3)
    assert q == pytest.approx(ideal_q(code), rel=1e-3)
    assert ideal_q(code) == pytest.approx(BUTTERWORTH_Q, rel=1e-12)


def test_passband_gain_is_cs_over_ct():
    h = highpass.response(ideal(), 15, [1e9, 1e10])
    assert abs(h[1]) == pytest.approx(CS / CT, rel=1e-6)
    assert abs(h[0]) == pytest.approx(CS / CT, rel=1e-4)


def test_predict_covers_every_code():
    rows = highpass.predict(ideal())
    assert [row[0] for row in rows] == list(range(1, 16))
    assert all(len(row) == 4 for row in rows)


# parts of Ct on out
# Each adds to Ct, which lowers the passband gain and the natural frequency and raises Q.

def add_output_part(params, place, value):
    tree, key = place
    if tree == "passives":
        params["passives"][key] = params["passives"].get(key, 0.0) + value
    else:
        params[tree][key] = value
    return params


OUTPUT_PARTS = {
    "load": ("passives", "cload_f"),
    "wiring and R0 banks": ("passives", "c_out_f"),
    "conveyor 2 Z+": ("conveyor2", "c_zp_f"),
    "conveyor 1 Y2": ("conveyor1", "c_y2_f"),
}


@pytest.mark.parametrize("part", sorted(OUTPUT_PARTS))
def test_output_part_adds_to_ct(part):
    extra = 3e-12
    ct = CT + extra
    params = add_output_part(ideal(), OUTPUT_PARTS[part], extra)
    code = 8

    h = highpass.response(params, code, [1e10])
    assert abs(h[0]) == pytest.approx(CS / ct, rel=1e-6)
    natural = natural_hz(code, ct=ct)
    poles = highpass.natural_frequencies(params, code)
    assert np.abs(poles) / (2 * math.pi) == pytest.approx([natural, natural], rel=1e-9)
    expected = bench_reading(code, natural, ideal_q(code, ct=ct))
    assert highpass.cutoff(params, code)[:2] == pytest.approx(expected[:2], rel=1e-7)


@pytest.mark.parametrize("part", ["conveyor1 Y1", "conveyor2 Y1", "conveyor2 Y2"])
def test_other_y_pins_stay_off_out(part):
    conveyor, pin = part.split()
    params = ideal()
    params[conveyor][f"c_{pin.lower()}_f"] = 3e-12
    h = highpass.response(params, 8, [1e10])
    assert abs(h[0]) == pytest.approx(CS / CT, rel=1e-6)


def test_bottom_plate_loads_only_the_source():
    params = ideal()
    params["passives"]["c_in_f"] = 0.6e-12
    reference = highpass.cutoff(ideal(), 15)
    assert highpass.cutoff(params, 15) == pytest.approx(reference, rel=1e-12)

    # with the source resistance, in sees the plate beside Cs in series with out
    params["passives"]["rs_ohm"] = 100.0
    code, f = 15, 20e6
    s = 2j * math.pi * f
    output = s * CLOAD + 2 * code / r0_unit_for(BUTTERWORTH_Q) + code**2 / (s * 4 * R**2 * C2)
    load = s * 0.6e-12 + s * CS * output / (s * CS + output)
    h = highpass.response(params, code, [f])[0]
    unloaded = highpass.response(ideal(), code, [f])[0]
    assert h / unloaded == pytest.approx(1 / (1 + 100.0 * load), rel=1e-9)


# gain scaling
# L = 4 R1 R3 C2 / (4 a1 a2 b N^2) with a = 0.5 per LSB, so scaling a1 a2 b by k moves w0 by
# sqrt(k), and Q = R0 sqrt(Ct / L) by sqrt(k) with R0 fixed.

def double(params, conveyor, *keys):
    for key in keys:
        params[conveyor][key]["dc"] *= 2
    return params


SCALINGS = {
    "conveyor1 alpha": (lambda p: double(p, "conveyor1", "alpha_zp"), 2),
    "conveyor1 beta": (lambda p: double(p, "conveyor1", "beta_y2"), 2),
    "conveyor2 alpha": (lambda p: double(p, "conveyor2", "alpha_zp"), 2),
    "conveyor2 beta": (lambda p: double(p, "conveyor2", "beta_y1"), 2),
    "both alphas": (lambda p: double(double(p, "conveyor1", "alpha_zp"), "conveyor2", "alpha_zp"),
                    4),
    "conveyor1 beta on vcm": (lambda p: double(p, "conveyor1", "beta_y1"), 1),
}


@pytest.mark.parametrize("code", [1, 15])
@pytest.mark.parametrize("case", sorted(SCALINGS))
def test_gain_scaling(case, code):
    change, factor = SCALINGS[case]
    expected = bench_reading(code, natural_hz(code, factor), ideal_q(code, factor))
    assert highpass.cutoff(change(ideal()), code) == pytest.approx(expected, rel=1e-6, abs=1e-6)


def test_r0_pair_sets_q():
    params = ideal()
    params["passives"]["r0_unit_ohm"] *= 2
    code = 4
    q = ideal_q(code, r0_scale=2)
    assert q == pytest.approx(2 * BUTTERWORTH_Q)
    f0, measured_q, peaking_db = highpass.cutoff(params, code)
    assert (f0, measured_q, peaking_db) == pytest.approx(bench_reading(code, natural_hz(code), q),
                                                         rel=1e-6)
    assert peaking_db > 3


@pytest.mark.parametrize("conveyor", ["conveyor1", "conveyor2"])
def test_bank_weight_moves_only_its_codes(conveyor):
    reference = {row[0]: row[1:] for row in highpass.predict(ideal())}
    params = ideal()
    params[conveyor]["weights_zp"][3] = 16.0
    changed = {row[0]: row[1:] for row in highpass.predict(params)}

    for code in range(1, 16):
        if code & 8:
            # this conveyor copies N + 8, the other still N
            factor = (code + 8) / code
            expected = bench_reading(code, natural_hz(code, factor), ideal_q(code, factor))
            assert changed[code] == pytest.approx(expected, rel=1e-6, abs=1e-6)
        else:
            assert changed[code] == pytest.approx(reference[code], rel=1e-12)


# peaking and the rising -3 dB point

@pytest.mark.parametrize("q", [0.5, BUTTERWORTH_Q, 1.0, 2.0])
def test_peaking_takes_the_largest_gain(q):
    # below Q = 0.707 the largest gain is at the top of the sweep, above it at the peak
    params = ideal()
    params["passives"]["r0_unit_ohm"] = r0_unit_for(q)
    code = 2
    expected = bench_reading(code, natural_hz(code), q)
    assert highpass.cutoff(params, code) == pytest.approx(expected, rel=1e-6, abs=1e-6)


def test_no_rising_cutoff_fails():
    # a section tuned to 100 Hz is already in its passband at the sweep's start
    params = ideal()
    for key in ("r1_ohm", "r3_ohm", "r0_unit_ohm"):
        params["passives"][key] *= 1000
    with pytest.raises(ValueError, match="no rising -3 dB point"):
        highpass.cutoff(params, 1)


# negative inductor

@pytest.mark.parametrize("make", [ideal, nominal])
def test_swapped_y_inputs_are_unstable(make):
    params = make()
    params["conveyor1"]["swapped"] = True

    poles = highpass.natural_frequencies(params, 15)
    assert np.any((poles.real > 0) & (np.abs(poles.imag) < 1e-9 * np.abs(poles)))
    with pytest.raises(ValueError, match="unstable"):
        highpass.cutoff(params, 15)


def test_swapped_y_inputs_give_a_negative_inductor():
    # -L with R0 and Ct: the output admittance seen from out changes the sign of 1 / (s L)
    params = ideal()
    params["conveyor1"]["swapped"] = True
    code, f = 4, 100e3
    s = 2j * math.pi * f
    inductance = -4 * R**2 * C2 / code**2
    r0 = r0_unit_for(BUTTERWORTH_Q) / (2 * code)
    expected = s * CS / (s * CT + 1 / r0 + 1 / (s * inductance))
    assert highpass.response(params, code, [f])[0] == pytest.approx(expected, rel=1e-9)


def test_rc_loads_out():
    # rc in series with C2 puts N^2 rc / (4 R1 R3) across the inductor
    params = ideal()
    rc = 640.0
    params["passives"]["rc_ohm"] = rc
    code, f = 15, 1.2e6
    s = 2j * math.pi * f
    admittance = (s * CT + 2 * code / r0_unit_for(BUTTERWORTH_Q) + code**2 * rc / (4 * R**2)
                  + code**2 / (s * 4 * R**2 * C2))
    assert highpass.response(params, code, [f])[0] == pytest.approx(s * CS / admittance, rel=1e-9)


@pytest.mark.parametrize("code", [1, 15])
def test_vcm_source_resistance(code):
    # Both X currents and R0's return into vcm, whose 50 ohm the conveyors then see on Y1 of
    # conveyor 1 and Y2 of conveyor 2.
    params = ideal()
    rvcm = 50.0
    params["passives"]["rvcm_ohm"] = rvcm
    gm = code / 2 / R
    g0 = 2 * code / r0_unit_for(BUTTERWORTH_Q)
    freq = np.array([0.3, 1.0, 3.0]) * natural_hz(code)

    expected = []
    for f in freq:
        s = 2j * math.pi * f
        # unknowns V_out, V_c2, V_vcm with V_in = 1
        # i1 = (V_vcm - V_out) / R and i2 = (V_c2 - V_vcm) / R
        matrix = np.array([
            [s * CT + g0, -gm, -g0 + gm],
            [gm, s * C2, -gm],
            [-g0 + 1 / R, -1 / R, 1 / rvcm + g0],
        ])
        expected.append(np.linalg.solve(matrix, [s * CS, 0, 0])[0])
    assert highpass.response(params, code, freq) == pytest.approx(np.array(expected), rel=1e-9)

    # the resistance lowers the cutoff
    assert highpass.cutoff(params, code)[0] < highpass.cutoff(ideal(), code)[0]


@pytest.mark.parametrize("code", [1, 15])
def test_normal_wiring_is_stable(code):
    poles = highpass.natural_frequencies(nominal(), code)
    assert np.all(poles.real < 0)
    # the pair near the ideal section's, and the source and rc poles far above
    pair = poles[np.argsort(np.abs(poles))][:2]
    assert np.abs(pair) / (2 * math.pi) == pytest.approx([natural_hz(code)] * 2, rel=0.05)
    assert np.all(np.abs(poles[np.argsort(np.abs(poles))][2:]) > 100 * np.abs(pair[0]))


def test_nominal_section_cuts_off_near_ideal():
    f0, q, peaking_db = highpass.cutoff(nominal(), 15)
    assert f0 == pytest.approx(natural_hz(15), rel=0.1)
    assert q == pytest.approx(BUTTERWORTH_Q, rel=0.2)
    assert peaking_db < 1


# parameter file

def write(path, params):
    path.write_text(json.dumps(params))
    return path


def test_round_trip(tmp_path):
    params = nominal()
    params["conveyor1"]["swapped"] = False
    assert highpass.load_params(write(tmp_path / "p.json", params)) == params


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        highpass.load_params(tmp_path / "absent.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"section": "highpass", "passives": {')
    with pytest.raises(ValueError, match="bad JSON"):
        highpass.load_params(path)


def test_low_pass_file_is_refused(tmp_path):
    params = nominal()
    del params["section"]
    with pytest.raises(ValueError, match="section"):
        highpass.load_params(write(tmp_path / "p.json", params))


@pytest.mark.parametrize("key", sorted(highpass.PASSIVES))
def test_missing_passive(tmp_path, key):
    params = nominal()
    del params["passives"][key]
    with pytest.raises(ValueError, match=rf"passives\.{key}"):
        highpass.load_params(write(tmp_path / "p.json", params))


def test_missing_conveyor_gain(tmp_path):
    params = nominal()
    del params["conveyor2"]["beta_y1"]
    with pytest.raises(ValueError, match=r"conveyor2\.beta_y1"):
        highpass.load_params(write(tmp_path / "p.json", params))


def test_nan_value(tmp_path):
    params = nominal()
    params["passives"]["cs_f"] = float("nan")
    with pytest.raises(ValueError, match=r"passives\.cs_f"):
        highpass.load_params(write(tmp_path / "p.json", params))


def test_negative_capacitance(tmp_path):
    params = nominal()
    params["passives"]["c_out_f"] = -1e-12
    with pytest.raises(ValueError, match=r"passives\.c_out_f"):
        highpass.load_params(write(tmp_path / "p.json", params))


def test_swapped_must_be_boolean(tmp_path):
    params = nominal()
    params["conveyor1"]["swapped"] = "yes"
    with pytest.raises(ValueError, match=r"conveyor1\.swapped"):
        highpass.load_params(write(tmp_path / "p.json", params))


def test_short_weights(tmp_path):
    params = nominal()
    params["conveyor1"]["weights_zp"] = [1.0, 2.0, 4.0]
    with pytest.raises(ValueError, match=r"conveyor1\.weights_zp"):
        highpass.load_params(write(tmp_path / "p.json", params))
