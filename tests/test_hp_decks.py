"""The high-pass section's decks on an ideal high-pass stand-in whose answers are known."""

import math
import re

import pytest

from test_decks import (BENCHES, BUTTERWORTH, CODE, DC_GAIN, F1, FORTY_FIVE, LOADED, SIXTY, UNSTABLE,
                        assert_measured, at_code, corner_ratio, figure, peak_db, printed, run_log,
                        simulate)

CELL_INCLUDE = ".include $ROOT/cells/nippy_tune_hp.spice\n"


def with_standin(bench, cell):
    deck = (BENCHES / f"{bench}.spice").read_text()
    assert deck.count(CELL_INCLUDE) == 1
    return deck.replace(CELL_INCLUDE, cell)


def highpass(q=BUTTERWORTH, errors=None, q_at=None):
    """Second-order high-pass with f0 = N F1 (1 + errors[N]) at code N, and Q of q or q_at[N].

    The state-variable pair gives the low-pass b and band-pass a, so u - b - a/Q is the high-pass.
    """
    shift = "".join(f" + {error}*{at_code(code)}" for code, error in (errors or {}).items())
    damping = "".join(f" + {1 / other - 1 / q}*{at_code(code)}" for code, other in (q_at or {}).items())
    gm = 2 * math.pi * F1 * 1e-9
    return f"""\
.subckt nippy_tune_hp vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Bcode n vss v={CODE}
Bscale w vss v=v(n)*(1{shift})
Bdamping d vss v={1 / q}{damping}
Bu u vss v={DC_GAIN}*v(in)
Ba vss a i={gm}*v(w)*(v(u) - v(b) - v(a)*v(d))
Ca a vss 1n
Bb vss b i={gm}*v(w)*v(a)
Cb b vss 1n
Bout out vss v=v(u) - v(b) - v(a)*v(d)
.ends nippy_tune_hp
"""


def magnitude(x, q):
    """|H| of an ideal high-pass at x = f / f0."""
    return x**2 / math.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def hp_figures(q, shift=0.0):
    """The deck's -3 dB point as a share of f0, and its peaking in dB, with the passband read at
    five times the nominal cutoff, which is 5 / (1 + shift) times this f0."""
    reference = magnitude(5 / (1 + shift), q)
    low, high = 0.1, 5.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if magnitude(middle, q) < reference / math.sqrt(2) else (low, middle)
    peak = max(magnitude(x / 1000, q) for x in range(100, 30000))
    return low, 20 * math.log10(max(peak, reference) / reference)


FLAT = """\
.subckt nippy_tune_hp vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Eout out vss in vss 1
.ends nippy_tune_hp
"""


# ac
@pytest.mark.parametrize("q", [BUTTERWORTH, 1.0])
def test_hp_ac_cutoff_and_peaking(tmp_path, q):
    done, figures = simulate(tmp_path, "hp_ac", with_standin("hp_ac", highpass(q)))
    assert_measured(done, figures)
    corner, peaking = hp_figures(q)
    for code in (1, 4, 8, 15):
        expected = code * F1 * corner / 1e3
        assert figure(figures, f"f0_code{code}_khz") == pytest.approx(expected, rel=0.005)
    assert figure(figures, "ratio_error_pct") == pytest.approx(0, abs=0.1)
    assert figure(figures, "peaking_db") == pytest.approx(peaking, abs=0.03)


def test_hp_figures_known():
    # Butterworth: 3 dB down at f0 and flat. Q = 1: the reference at five times f0 stands
    # 25 / sqrt(601) above the high-frequency gain, which the peak loses and the corner follows.
    assert hp_figures(BUTTERWORTH)[0] == pytest.approx(1.0, abs=0.001)
    assert hp_figures(BUTTERWORTH)[1] == pytest.approx(0.0, abs=0.01)
    corner, peaking = hp_figures(1.0)
    assert magnitude(corner, 1.0) == pytest.approx(25 / math.sqrt(601) / math.sqrt(2), rel=1e-6)
    assert corner < 1 / corner_ratio(1.0) * 1.02
    assert peaking == pytest.approx(peak_db(1.0) - 20 * math.log10(25 / math.sqrt(601)), abs=0.005)


def test_hp_ac_worst_peaking(tmp_path):
    done, figures = simulate(tmp_path, "hp_ac", with_standin("hp_ac", highpass(q_at={11: 1.0})))
    assert_measured(done, figures)
    assert figure(figures, "peaking_db") == pytest.approx(hp_figures(1.0)[1], abs=0.03)


@pytest.mark.parametrize(
    "errors, worst",
    [({2: -0.01, 8: 0.03}, 3.0), ({2: -0.04, 8: 0.03}, 4.0)],
    ids=["code8", "code2"],
)
def test_hp_ac_worst_code_ratio(tmp_path, errors, worst):
    done, figures = simulate(tmp_path, "hp_ac", with_standin("hp_ac", highpass(errors=errors)))
    assert_measured(done, figures)
    assert figure(figures, "ratio_error_pct") == pytest.approx(worst, abs=0.1)
    expected = 8 * (1 + errors[8]) * F1 / 1e3
    assert figure(figures, "f0_code8_khz") == pytest.approx(expected, rel=0.005)


def test_hp_ac_missing_cutoff(tmp_path):
    done, figures = simulate(tmp_path, "hp_ac", with_standin("hp_ac", FLAT))
    assert done.returncode != 0
    assert not any(name.startswith("f0_") for name in figures)
    assert re.search(r"meas ac f3db when .* failed", run_log(tmp_path, "hp_ac"))


# mismatch
@pytest.mark.parametrize(
    "cell, passed",
    [(highpass(), 1), (highpass(errors={4: 0.06}), 0), (highpass(q=1.2), 0)],
    ids=["clean", "ratio_6pct", "q_1v2"],
)
def test_hp_mismatch_pass(tmp_path, cell, passed):
    done, figures = simulate(tmp_path, "hp_mismatch", with_standin("hp_mismatch", cell))
    assert_measured(done, figures)
    assert figure(figures, "pass") == passed


def test_hp_mismatch_figures(tmp_path):
    cell = highpass(q=1.2, errors={4: 0.06})
    done, figures = simulate(tmp_path, "hp_mismatch", with_standin("hp_mismatch", cell))
    assert_measured(done, figures)
    corner, peaking = hp_figures(1.2)
    shifted, _ = hp_figures(1.2, 0.06)
    assert figure(figures, "ratio_error_pct") == pytest.approx(100 * (1.06 * shifted / corner - 1), abs=0.1)
    assert figure(figures, "peaking_db") == pytest.approx(peaking, abs=0.03)


# xloop
def section_fixture(loop1, loop2):
    return f"""\
.subckt section_copy vdd pd code0 code1 code2 code3 vac1=0 iac1=0 vac2=0 iac2=0
{loop1.spice(1)}{loop2.spice(2)}
* probes
Vi1 x1s x1 dc 0 ac {{vac1}}
Ii1 0 x1 dc 0 ac {{iac1}}
Vi2 x2s x2 dc 0 ac {{vac2}}
Ii2 0 x2 dc 0 ac {{iac2}}
.ends section_copy
"""


def hp_xloop_deck(loop1, loop2):
    deck = (BENCHES / "hp_xloop.spice").read_text()
    deck, includes = re.subn(r"^\.include \$ROOT/cells/nippy_tune_hp\.spice\n", "", deck, flags=re.M)
    deck, blocks = re.subn(r"^\.subckt section_copy .*?^\.ends section_copy\n",
                           lambda _: section_fixture(loop1, loop2), deck, flags=re.M | re.S)
    assert (includes, blocks) == (1, 1)
    return deck


@pytest.mark.parametrize("loop1, loop2", [(SIXTY, FORTY_FIVE), (FORTY_FIVE, SIXTY)], ids=["second_worse", "first_worse"])
def test_hp_xloop_worse_loop(tmp_path, loop1, loop2):
    done, figures = simulate(tmp_path, "hp_xloop", hp_xloop_deck(loop1, loop2))
    assert_measured(done, figures)
    assert printed(tmp_path, "hp_xloop", "pm_deg") == pytest.approx([FORTY_FIVE.margin()] * 2, abs=1)


def test_hp_xloop_unstable_loop(tmp_path):
    done, figures = simulate(tmp_path, "hp_xloop", hp_xloop_deck(LOADED, UNSTABLE))
    assert_measured(done, figures)
    assert printed(tmp_path, "hp_xloop", "pm_deg") == pytest.approx([UNSTABLE.margin()] * 2, abs=1)
