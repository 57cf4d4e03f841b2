"""Known-answer tests for the ladder model."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import constants

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ladder  # noqa: E402

R = 37.3e3
C0 = 22.2e-12
BUTTERWORTH_Q = 1 / math.sqrt(2)


def ideal():
    return ladder.ideal_params(R, C0)


def nominal():
    params = ladder.ideal_params(26.4e3, 44.6e-12, code_gain=0.5)
    params["passives"].update(rs_ohm=100.0, rc_ohm=300.0, c0_f=20.2e-12, cload_f=2e-12,
                              r0_unit_ohm=55.2e3)
    for conveyor in (params["conveyor1"], params["conveyor2"]):
        conveyor["r_x_ohm"] = 30.0
        conveyor["beta_y1"]["phase_deg"] = -3.0
        conveyor["beta_y2"]["phase_deg"] = -3.0
        for output in ("zp", "zn"):
            if f"alpha_{output}" in conveyor:
                conveyor[f"alpha_{output}"]["phase_deg"] = 0.5
                conveyor[f"g_{output}_s"] = [1e-8, 1e-7]
    params["noise"] = {"freq_hz": [100.0, 1e7], "zp_a2_per_hz": [1e-24, 1e-24],
                       "zn_a2_per_hz": [0.25e-24, 0.25e-24]}
    return params


def second_order_cutoff(natural_hz, q):
    """-3 dB frequency of 1 / (1 + s / (w0 Q) + s^2 / w0^2)."""
    a = 1 - 1 / (2 * q**2)
    return natural_hz * math.sqrt(a + math.sqrt(a**2 + 1))


def second_order_peaking_db(q):
    if q <= BUTTERWORTH_Q:
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q**2)))


def ideal_natural_hz(code):
    return code / (2 * math.pi * R * C0)


# ideal ladder

@pytest.mark.parametrize("code", [1, 2, 4, 8, 15])
def test_ideal_ladder_is_butterworth(code):
    f0, q, peaking_db = ladder.cutoff(ideal(), code)
    assert f0 == pytest.approx(ideal_natural_hz(code), rel=1e-4)
    assert q == pytest.approx(BUTTERWORTH_Q, rel=1e-4)
    assert peaking_db < 1e-6


def test_predict_covers_every_code():
    rows = ladder.predict(ideal())
    assert [row[0] for row in rows] == list(range(1, 16))
    assert all(len(row) == 4 for row in rows)


# gain scaling
# L = R1 R3 C2 / (a1 a2 N^2), so scaling a1 a2 by k moves w0 by sqrt(k) and Q = R0 sqrt(C0 / L)
# by sqrt(k) with R0 fixed. With Rs = 0 the Z2- current goes into the source, so Z2+ alone
# scales a2.

def double(params, conveyor, *keys):
    for key in keys:
        params[conveyor][key]["dc"] *= 2
    return params


SCALINGS = {
    "conveyor1 alpha": (lambda p: double(p, "conveyor1", "alpha_zp"), 2),
    "conveyor1 beta": (lambda p: double(p, "conveyor1", "beta_y1", "beta_y2"), 2),
    "conveyor2 alpha": (lambda p: double(p, "conveyor2", "alpha_zp", "alpha_zn"), 2),
    "conveyor2 zp only": (lambda p: double(p, "conveyor2", "alpha_zp"), 2),
    "both alphas": (lambda p: double(double(p, "conveyor1", "alpha_zp"),
                                     "conveyor2", "alpha_zp", "alpha_zn"), 4),
}


@pytest.mark.parametrize("code", [1, 15])
@pytest.mark.parametrize("case", sorted(SCALINGS))
def test_gain_scaling(case, code):
    change, factor = SCALINGS[case]
    natural_hz = ideal_natural_hz(code) * math.sqrt(factor)
    q = BUTTERWORTH_Q * math.sqrt(factor)

    f0, measured_q, peaking_db = ladder.cutoff(change(ideal()), code)
    assert f0 == pytest.approx(second_order_cutoff(natural_hz, q), rel=1e-3)
    assert measured_q == pytest.approx(q, rel=1e-3)
    assert peaking_db == pytest.approx(second_order_peaking_db(q), rel=1e-3)


def test_bank_weight_moves_only_its_codes():
    reference = {row[0]: row[1:] for row in ladder.predict(ideal())}
    params = ideal()
    params["conveyor1"]["weights_zp"][3] = 16.0
    changed = {row[0]: row[1:] for row in ladder.predict(params)}

    for code in range(1, 16):
        f0, q, _ = changed[code]
        if code & 8:
            # conveyor 1 copies N + 8, conveyor 2 still N
            natural_hz = math.sqrt(code * (code + 8)) / (2 * math.pi * R * C0)
            expected_q = BUTTERWORTH_Q * math.sqrt((code + 8) / code)
            assert f0 == pytest.approx(second_order_cutoff(natural_hz, expected_q), rel=1e-3)
            assert q == pytest.approx(expected_q, rel=1e-3)
        else:
            assert changed[code] == pytest.approx(reference[code], rel=1e-9)


# negative inductor

@pytest.mark.parametrize("make", [ideal, nominal])
def test_swapped_z_pair_is_unstable(make):
    params = make()
    params["conveyor2"]["swapped"] = True

    poles = ladder.natural_frequencies(params, 15)
    assert np.any((poles.real > 0) & (np.abs(poles.imag) < 1e-9 * np.abs(poles)))
    with pytest.raises(ValueError, match="no -3 dB point"):
        ladder.cutoff(params, 15)

    # The magnitude alone still falls through -3 dB, which is why the poles are checked.
    h = ladder.response(params, 15, [1e3, 100e6])
    assert abs(h[1]) < 0.5 * abs(h[0])


def test_normal_wiring_is_stable():
    for code in (1, 15):
        assert np.all(ladder.natural_frequencies(nominal(), code).real < 0)


@pytest.mark.parametrize("code", [1, 15])
def test_vcm_source_resistance(code):
    # R0 and both X currents return into vcm, whose 50 ohm conveyor 2 then sees on Y2.
    params = ideal()
    rvcm = 50.0
    params["passives"]["rvcm_ohm"] = rvcm
    gm = code / R
    g0 = code / params["passives"]["r0_unit_ohm"]
    freq = np.array([0.3, 1.0, 3.0]) * ideal_natural_hz(code)

    expected = []
    for f in freq:
        s = 2j * math.pi * f
        # unknowns V_n2, V_c2, V_vcm with V_n1 = 1 (no source resistance)
        # i1 = (V_n1 - V_n2) / R and i2 = (V_c2 - V_vcm) / R
        matrix = np.array([
            [s * C0 + g0, -gm, -g0 + gm],
            [gm, s * C0, 0],
            [-g0 + 1 / R, -1 / R, 1 / rvcm + g0 + 1 / R],
        ])
        expected.append(np.linalg.solve(matrix, [0, gm, 1 / R])[0])
    assert ladder.response(params, code, freq) == pytest.approx(np.array(expected), rel=1e-9)

    # an ideal vcm leaves the Butterworth ladder as it was
    params["passives"]["rvcm_ohm"] = 0.0
    assert ladder.cutoff(params, code)[0] == pytest.approx(ideal_natural_hz(code), rel=1e-4)


# noise

@pytest.mark.parametrize("code", [1, 15])
def test_termination_noise_is_kt_over_c(code):
    f_high = 1000 * ideal_natural_hz(code)
    noise = ladder.output_noise(ideal(), code=code, f_low=1.0, f_high=f_high)

    expected = 1e6 * math.sqrt(constants.k * ladder.ROOM_K / C0)
    assert noise["total_uvrms"] == pytest.approx(expected, rel=0.02)
    assert noise["largest"] == "r0"
    assert noise["contributors"]["rs"] == 0.0
    assert noise["contributors"]["rc"] == 0.0


@pytest.mark.parametrize("code", [1, 15])
def test_lossy_ladder_noise_is_kt_over_c(code):
    # With ideal conveyors and R1 = R3, rc in series with C2 puts N^2 rc / R1^2 across the
    # inductor together with its thermal noise, so the network stays passive and Rs, rc and R0
    # together still leave kT / C0 on the output.
    params = ideal()
    params["passives"].update(rs_ohm=1000.0, rc_ohm=3000.0)
    f_high = 1000 * ideal_natural_hz(code)
    noise = ladder.output_noise(params, code=code, f_low=1.0, f_high=f_high)

    expected = 1e6 * math.sqrt(constants.k * ladder.ROOM_K / C0)
    assert noise["total_uvrms"] == pytest.approx(expected, rel=0.02)
    assert noise["contributors"]["rs"] > 0.05 * expected
    assert noise["contributors"]["rc"] > 0.05 * expected


def test_current_at_c2_is_series_voltage_in_inductor():
    # A current i into c2 acts as R1 i / N in series with the inductor.
    params = ideal()
    density = 1e-24
    params["noise"]["zp_a2_per_hz"] = [density, density]
    freq = np.logspace(3, 7, 41)
    code = 15

    expected = (R / code) ** 2 * density * np.abs(ladder.response(params, code, freq)) ** 2
    result = ladder.noise_densities(params, code, freq)
    assert result["conveyor1_zp"] == pytest.approx(expected, rel=1e-9)
    assert np.all(result["conveyor2_zn"] == 0)


def test_noise_contributors_add_in_power():
    noise = ladder.output_noise(nominal())
    contributors = noise["contributors"]
    assert set(contributors) == {"conveyor1_zp", "conveyor2_zp", "conveyor2_zn", "rs", "r0", "rc"}
    assert noise["total_uvrms"] == pytest.approx(
        math.sqrt(sum(value**2 for value in contributors.values())), rel=1e-12)
    assert noise["largest"] == max(contributors, key=contributors.get)


def test_temperature_from_file():
    params = ideal()
    hot = ideal()
    hot["temp_c"] = 85.0
    cool = ladder.output_noise(params, code=4)["total_uvrms"]
    warm = ladder.output_noise(hot, code=4)["total_uvrms"]
    assert warm / cool == pytest.approx(math.sqrt(358.15 / ladder.ROOM_K), rel=1e-9)


def test_noise_needs_its_table():
    params = ideal()
    del params["noise"]
    ladder.cutoff(params, 1)
    with pytest.raises(ValueError, match="noise"):
        ladder.output_noise(params)


# parameter file

def write(path, params):
    path.write_text(json.dumps(params))
    return path


def test_round_trip(tmp_path):
    params = nominal()
    assert ladder.load_params(write(tmp_path / "p.json", params)) == params


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        ladder.load_params(tmp_path / "absent.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"corner": "tt", "passives": {')
    with pytest.raises(ValueError, match="bad JSON"):
        ladder.load_params(path)


def test_missing_key(tmp_path):
    params = nominal()
    del params["passives"]["c2_f"]
    with pytest.raises(ValueError, match=r"passives\.c2_f"):
        ladder.load_params(write(tmp_path / "p.json", params))


def test_nan_value(tmp_path):
    params = nominal()
    params["conveyor1"]["r_x_ohm"] = float("nan")
    with pytest.raises(ValueError, match=r"conveyor1\.r_x_ohm"):
        ladder.load_params(write(tmp_path / "p.json", params))


def test_wrong_type(tmp_path):
    params = nominal()
    params["conveyor2"]["alpha_zn"]["dc"] = "0.5"
    with pytest.raises(ValueError, match=r"conveyor2\.alpha_zn\.dc"):
        ladder.load_params(write(tmp_path / "p.json", params))


def test_short_weights(tmp_path):
    params = nominal()
    params["conveyor2"]["weights_zn"] = [1.0, 2.0, 4.0]
    with pytest.raises(ValueError, match=r"conveyor2\.weights_zn"):
        ladder.load_params(write(tmp_path / "p.json", params))


def test_ideal_params_are_valid():
    params = ideal()
    assert ladder.validate(copy.deepcopy(params)) == params
