"""The high-pass decks kept outside CI, on stand-ins whose answers are known."""

import math

import pytest

from test_decks import CODE, NO_OPERATING_POINT, assert_measured, figure, printed, run_log, simulate
from test_hp_decks import highpass, hp_figures, magnitude, with_standin

# feed-through
# Cs from in to out, and out held to vcm by a conductance that only exists while pd is high
CS = 40e-12
PARKED = f"""\
.subckt nippy_tune_hp vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Cs in out {CS}
Bpark out vcm i=v(out, vcm)*(v(pd) > 0.5*v(vdd) ? 1 : 0)*(1/2000 + ({CODE})/30000)
Rleak out vcm 1g
.ends nippy_tune_hp
"""


def parked_gain_db(code, frequency):
    """src to out through the deck's 100 ohm source and 2 pF load, and the fixture's 50 ohm on vcm."""
    s = 2j * math.pi * frequency
    park = 1 / (1 / 2000 + code / 30000) + 50
    shunt = 1 / (1 / park + s * 2e-12)
    return 20 * math.log10(abs(shunt / (100 + 1 / (s * CS) + shunt)))


def test_feedthrough_known_answer(tmp_path):
    done, figures = simulate(tmp_path, "hp_feedthrough", with_standin("hp_feedthrough", PARKED))
    assert_measured(done, figures)
    for code in (1, 15):
        for point, frequency in (("100k", 100e3), ("500k", 500e3), ("2meg", 2e6)):
            assert figure(figures, f"feedthrough_code{code}_{point}_db") == pytest.approx(
                parked_gain_db(code, frequency), abs=0.01)


def test_feedthrough_no_operating_point(tmp_path):
    cell = NO_OPERATING_POINT.replace("nippy_tune", "nippy_tune_hp")
    done, figures = simulate(tmp_path, "hp_feedthrough", with_standin("hp_feedthrough", cell))
    assert done.returncode != 0
    assert not any(name.startswith("feedthrough_") for name in figures)


# offset
OFFSET_BY_CODE = f"""\
.subckt nippy_tune_hp vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Bcode n vss v={CODE}
Bout out vss v=v(in) + 1e-3*(0.5*v(n) - 6)
.ends nippy_tune_hp
"""


def test_hp_offset_by_code(tmp_path):
    done, figures = simulate(tmp_path, "hp_offset", with_standin("hp_offset", OFFSET_BY_CODE))
    assert_measured(done, figures)
    for code in range(1, 16):
        assert figure(figures, f"offset_code{code}_mv") == pytest.approx(0.5 * code - 6, abs=1e-3)
    assert figure(figures, "offset_worst_mv") == pytest.approx(5.5, abs=1e-3)


def test_hp_offset_no_operating_point(tmp_path):
    cell = NO_OPERATING_POINT.replace("nippy_tune", "nippy_tune_hp")
    done, figures = simulate(tmp_path, "hp_offset", with_standin("hp_offset", cell))
    assert done.returncode != 0
    assert not any(name.startswith("offset_") for name in figures)
    assert "operating point could not be simulated" in run_log(tmp_path, "hp_offset")


# response
def test_hp_response_cutoff_and_stopband(tmp_path):
    done, figures = simulate(tmp_path, "hp_response", with_standin("hp_response", highpass()))
    assert_measured(done, figures)
    corner, _ = hp_figures(1 / math.sqrt(2))
    reference = magnitude(5, 1 / math.sqrt(2))
    stopband = 20 * math.log10(magnitude(corner / 10, 1 / math.sqrt(2)) / reference)

    # signoff's summary line is cut short, so the figures are read from the run's log
    for code in (1, 4, 15):
        assert printed(tmp_path, "hp_response", f"f0_code{code}_khz") == [pytest.approx(code * 100 * corner, rel=0.005)]
        assert printed(tmp_path, "hp_response", f"stopband_code{code}_db") == [pytest.approx(stopband, abs=0.05)]
    written = sorted((tmp_path / "project" / "out" / "spec" / "hp_response" / "tt").glob("response_code*.txt"))
    assert len(written) == 15
