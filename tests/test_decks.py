"""The figures that the bench decks compute, on ideal stand-ins whose answers are known."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "nippy_tune.limits.toml"
CELL_INCLUDE = ".include $ROOT/cells/nippy_tune.spice\n"

F1 = 100e3
BUTTERWORTH = 1 / math.sqrt(2)

# Below 0 dB, so that a deck which stops referring to its 1 kHz gain reads a wrong f0.
DC_GAIN = 0.9

# code pins, decoded at half of vdd
CODE = " + ".join(f"{2**bit}*(v(code{bit}) > 0.5*v(vdd) ? 1 : 0)" for bit in range(4))
ACTIVE = "(1 - v(pd)/v(vdd))"

# The stand-ins sit in the deck itself, so the library lists no cell.
CONFIG = """\
include = "signoff/nippy_tune.limits.toml"

[library]
cells = []
schematic = "cells/{{cell}}.spice"

[[bench]]
name = "{bench}"
deck = "benches/{bench}.spice"
"""


# running a deck
def with_standin(bench, cell):
    deck = (BENCHES / f"{bench}.spice").read_text()
    assert deck.count(CELL_INCLUDE) == 1
    return deck.replace(CELL_INCLUDE, cell)


def simulate(tmp_path, bench, deck):
    """Runs one bench of a scratch project at tt, and returns the figures that signoff read from it."""
    project = tmp_path / "project"
    for folder in ("signoff", "benches"):
        (project / folder).mkdir(parents=True, exist_ok=True)
    (project / "signoff" / LIMITS.name).write_text(LIMITS.read_text())
    (project / "signoff" / "standin.toml").write_text(CONFIG.format(bench=bench))
    (project / "benches" / f"{bench}.spice").write_text(deck)
    (project / "benches" / "fixture.spice").write_text((BENCHES / "fixture.spice").read_text())

    command = ["signoff", "sim", "signoff/standin.toml", bench, "--corner", "tt", "--samples", "0", "-j", "1", "--out", "out"]
    done = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith(f"{bench} tt: "):
            for name, value in re.findall(r"(\w+)=([^,\s]+)", line):
                figures[name] = [float(number) for number in value.split("..")]
    return done, figures


def assert_measured(done, figures):
    """The deck ran and signoff took its figures, whether or not the stand-in meets the rows."""
    assert figures, done.stdout + done.stderr
    assert "not measured" not in done.stdout, done.stdout
    assert done.returncode in (0, 1), done.stdout + done.stderr


def run_log(tmp_path, bench):
    return (tmp_path / "project" / "out" / "spec" / bench / "tt" / "run.log").read_text()


def printed(tmp_path, bench, name):
    """Every value of one name that the deck printed, in order."""
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", run_log(tmp_path, bench), flags=re.M)]


def figure(figures, name):
    (value,) = figures[name]
    return value


# ideal low-pass
def at_code(code):
    return f"(abs(v(n) - {code}) < 0.5 ? 1 : 0)"


def biquad(q=BUTTERWORTH, errors=None, q_at=None):
    """Second-order low-pass with f0 = N F1 (1 + errors[N]) at code N, and Q of q or q_at[N]."""
    shift = "".join(f" + {error}*{at_code(code)}" for code, error in (errors or {}).items())
    damping = "".join(f" + {1 / other - 1 / q}*{at_code(code)}" for code, other in (q_at or {}).items())
    gm = 2 * math.pi * F1 * 1e-9
    return f"""\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Bcode n vss v={CODE}
Bscale w vss v=v(n)*(1{shift})
Bdamping d vss v={1 / q}{damping}
Ba vss a i={gm}*v(w)*({DC_GAIN}*v(in) - v(b) - v(a)*v(d))
Ca a vss 1n
Bb vss b i={gm}*v(w)*v(a)
Cb b vss 1n
Eout out vss b vss 1
.ends nippy_tune
"""


def corner_ratio(q):
    """Where a second-order low-pass of this Q is 3 dB down, as a share of its f0."""
    excess = 10**0.3 - 1
    slope = 2 - 1 / q**2
    return math.sqrt((slope + math.sqrt(slope**2 + 4 * excess)) / 2)


def peak_db(q):
    if q <= BUTTERWORTH:
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q**2)))


FLAT = """\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Eout out vss in vss 1
.ends nippy_tune
"""

# Below vcm the source pushes out above it, and above vcm it lets go, so no operating point exists.
NO_OPERATING_POINT = """\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Rout out vss 1k
Bpush vss out i=v(out) < v(vcm) ? 2m : 0
.ends nippy_tune
"""


# ac
@pytest.mark.parametrize("q", [BUTTERWORTH, 1.0])
def test_ac_cutoff_and_peaking(tmp_path, q):
    done, figures = simulate(tmp_path, "ac", with_standin("ac", biquad(q)))
    assert_measured(done, figures)
    for code in (1, 4, 8, 15):
        expected = code * F1 * corner_ratio(q) / 1e3
        assert figure(figures, f"f0_code{code}_khz") == pytest.approx(expected, rel=0.005)
    assert figure(figures, "ratio_error_pct") == pytest.approx(0, abs=0.1)
    assert figure(figures, "peaking_db") == pytest.approx(peak_db(q), abs=0.02)


def test_ac_worst_peaking(tmp_path):
    done, figures = simulate(tmp_path, "ac", with_standin("ac", biquad(q_at={11: 1.0})))
    assert_measured(done, figures)
    assert figure(figures, "peaking_db") == pytest.approx(peak_db(1.0), abs=0.02)
    assert figure(figures, "ratio_error_pct") == pytest.approx(0, abs=0.1)


def test_ac_peaking_of_q_one():
    assert peak_db(1.0) == pytest.approx(1.25, abs=0.01)


@pytest.mark.parametrize(
    "errors, worst",
    [({2: -0.01, 8: 0.03}, 3.0), ({2: -0.04, 8: 0.03}, 4.0)],
    ids=["code8", "code2"],
)
def test_ac_worst_code_ratio(tmp_path, errors, worst):
    done, figures = simulate(tmp_path, "ac", with_standin("ac", biquad(errors=errors)))
    assert_measured(done, figures)
    assert figure(figures, "ratio_error_pct") == pytest.approx(worst, abs=0.1)
    expected = 8 * (1 + errors[8]) * F1 * corner_ratio(BUTTERWORTH) / 1e3
    assert figure(figures, "f0_code8_khz") == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize(
    "cell",
    [FLAT, biquad(errors={15: 20})],
    ids=["no_rolloff", "code15_past_sweep"],
)
def test_ac_missing_cutoff(tmp_path, cell):
    done, figures = simulate(tmp_path, "ac", with_standin("ac", cell))
    assert done.returncode != 0
    assert not any(name.startswith("f0_") for name in figures)
    assert "f3db" in done.stdout
    assert re.search(r"meas ac f3db when .* failed", run_log(tmp_path, "ac"))


# mismatch
@pytest.mark.parametrize(
    "cell, passed",
    [(biquad(), 1), (biquad(errors={4: 0.06}), 0), (biquad(q=1.2), 0)],
    ids=["clean", "ratio_6pct", "q_1v2"],
)
def test_mismatch_pass(tmp_path, cell, passed):
    done, figures = simulate(tmp_path, "mismatch", with_standin("mismatch", cell))
    assert_measured(done, figures)
    assert figure(figures, "pass") == passed


def test_mismatch_figures(tmp_path):
    done, figures = simulate(tmp_path, "mismatch", with_standin("mismatch", biquad(q=1.2, errors={4: 0.06})))
    assert_measured(done, figures)
    assert figure(figures, "pass") == 0
    assert figure(figures, "ratio_error_pct") == pytest.approx(6.0, abs=0.1)
    assert figure(figures, "peaking_db") == pytest.approx(peak_db(1.2), abs=0.02)


# xloop
@dataclass
class Loop:
    """Transconductor into a dominant pole, a buffered third pole, then r2 driving the capacitance at x."""

    c2: float
    rsense: float = 1e15
    gm: float = 2e-3
    tau3: float = 0.0
    r1: float = 1e6
    c1: float = 100e-12
    r2: float = 1e3
    csense: float = 10e-15

    def factors(self, frequency):
        s = 2j * np.pi * frequency
        x_admittance = s * (self.c2 + self.csense) + 1 / self.rsense
        return [self.gm * self.r1 / (1 + s * self.r1 * self.c1), 1 / (1 + s * self.tau3), 1 / (1 + self.r2 * x_admittance)]

    def margin(self):
        low, high = 1e3, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(np.prod(self.factors(middle))) > 1 else (low, middle)

        # Each factor has one pole, so their angles add up to the phase without wrapping.
        return 180 + sum(math.degrees(np.angle(factor)) for factor in self.factors(low))

    def spice(self, k):
        return f"""\
G{k} m{k} 0 x{k}s 0 {self.gm}
R{k}a m{k} 0 {self.r1}
C{k}a m{k} 0 {self.c1}
E{k}a q{k} 0 m{k} 0 1
R{k}c q{k} p{k} 1k
C{k}c p{k} 0 {self.tau3 / 1e3}
E{k}b n{k} 0 p{k} 0 1
R{k}b n{k} x{k} {self.r2}
C{k}b x{k} 0 {self.c2}
R{k}s x{k}s 0 {self.rsense}
C{k}s x{k}s 0 {self.csense}
"""


def fixture(loop1, loop2):
    return f"""\
.subckt filter_copy vdd pd code0 code1 code2 code3 vac1=0 iac1=0 vac2=0 iac2=0
{loop1.spice(1)}{loop2.spice(2)}
* probes
Vi1 x1s x1 dc 0 ac {{vac1}}
Ii1 0 x1 dc 0 ac {{iac1}}
Vi2 x2s x2 dc 0 ac {{vac2}}
Ii2 0 x2 dc 0 ac {{iac2}}
.ends filter_copy
"""


def xloop_deck(loop1, loop2):
    deck = (BENCHES / "xloop.spice").read_text()
    deck, includes = re.subn(r"^\.include \$ROOT/cells/nippy_tune\.spice\n", "", deck, flags=re.M)
    deck, blocks = re.subn(r"^\.subckt filter_copy .*?^\.ends filter_copy\n", lambda _: fixture(loop1, loop2), deck, flags=re.M | re.S)
    assert (includes, blocks) == (1, 1)
    return deck


SIXTY = Loop(c2=33e-12)
FORTY_FIVE = Loop(c2=70e-12)

# The 1 kohm on the sense side lifts this loop from 32 to 57.7 degrees.
LOADED = Loop(c2=150e-12, rsense=1e3)
UNSTABLE = Loop(c2=33e-12, gm=10e-3, tau3=50e-9)


def test_loop_margins():
    assert SIXTY.margin() == pytest.approx(60, abs=0.5)
    assert FORTY_FIVE.margin() == pytest.approx(45, abs=0.5)
    assert LOADED.margin() == pytest.approx(57.7, abs=0.1)
    assert UNSTABLE.margin() == pytest.approx(-17.6, abs=0.1)


@pytest.mark.parametrize("loop1, loop2", [(SIXTY, FORTY_FIVE), (FORTY_FIVE, SIXTY)], ids=["second_worse", "first_worse"])
def test_xloop_worse_loop(tmp_path, loop1, loop2):
    done, figures = simulate(tmp_path, "xloop", xloop_deck(loop1, loop2))
    assert_measured(done, figures)
    assert printed(tmp_path, "xloop", "pm_deg") == pytest.approx([FORTY_FIVE.margin()] * 2, abs=1)
    assert figures["pm_deg"] == pytest.approx([FORTY_FIVE.margin()], abs=1)


def test_xloop_loaded_sense(tmp_path):
    done, figures = simulate(tmp_path, "xloop", xloop_deck(LOADED, Loop(c2=25e-12)))
    assert_measured(done, figures)
    assert printed(tmp_path, "xloop", "pm_deg") == pytest.approx([LOADED.margin()] * 2, abs=1)


def test_xloop_unstable_loop(tmp_path):
    done, figures = simulate(tmp_path, "xloop", xloop_deck(SIXTY, UNSTABLE))
    assert_measured(done, figures)
    assert printed(tmp_path, "xloop", "pm_deg") == pytest.approx([UNSTABLE.margin()] * 2, abs=1)


# wake
def wake_rc(tau):
    """Settles from vcm to the input with this time constant at code 1, once pd is low."""
    return f"""\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Bcode n vss v={CODE}
Btarget target vss v=v(vcm) + (v(in) - v(vcm))*{ACTIVE}
Bcharge vss s i=v(n)*(v(target) - v(s))/{tau / 1e-9}
Cs s vss 1n
Eout out vss s vss 1
.ends nippy_tune
"""


# The slow one still moves at the end of the run, where the deck takes its settled value.
@pytest.mark.parametrize("tau", [10e-6, 100e-6], ids=["fast", "slow"])
def test_wake_settling(tmp_path, tau):
    done, figures = simulate(tmp_path, "wake", with_standin("wake", wake_rc(tau)))
    assert_measured(done, figures)

    # The target moves halfway through the 2 ns fall of pd, and the error is taken against the
    # active operating point, which the stand-in approaches for good.
    start = 20.001e-6
    expected = 200 * math.exp(-(60e-6 - start) / tau)
    assert figure(figures, "settle_mv") == pytest.approx(expected, rel=0.01)


# supply
# The ideal 8 uA sink pulls the bias mirror out of saturation, so ibias carries exactly that and not 10 uA.
SUPPLY_LOAD = f"""\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Bcode n vss v={CODE}
Bdd vdd vss i={ACTIVE}*(100u + 20u*v(n)) + (1 - {ACTIVE})*1.5u
Bbias ibias vss i={ACTIVE}*8u
Eout out vss in vss 1
.ends nippy_tune
"""


def test_supply_currents(tmp_path):
    done, figures = simulate(tmp_path, "supply", with_standin("supply", SUPPLY_LOAD))
    assert_measured(done, figures)
    assert figure(figures, "idd_code15_ua") == pytest.approx(100 + 20 * 15 + 8, rel=0.01)
    assert figure(figures, "idd_pd_ua") == pytest.approx(1.5, rel=0.01)


# psrr
PSRR_ZERO = 100e3
PSRR_POLE = 3e6


def supply_bandpass(scale):
    """Ripple on vdd reaches out through a band-pass of 100 kHz to 3 MHz, about scale times the code between."""
    return f"""\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Bcode n vss v={CODE}
Bripple p vss v={scale}*v(n)*v(vdd)
Chigh p q 1n
Rhigh q vss {1 / (2 * math.pi * PSRR_ZERO * 1e-9)}
Ebuffer r vss q vss 1
Rlow r s 1k
Clow s vss {1 / (2 * math.pi * PSRR_POLE * 1e3)}
Eout out vcm s vss 1
.ends nippy_tune
"""


def supply_gain_db(scale, code, frequency):
    ratio = 1j * frequency / PSRR_ZERO
    gain = scale * code * ratio / ((1 + ratio) * (1 + 1j * frequency / PSRR_POLE))
    return 20 * np.log10(np.abs(gain))


@pytest.mark.parametrize("scale", [1e-3, 2e-3])
def test_psrr_gains(tmp_path, scale):
    done, figures = simulate(tmp_path, "psrr", with_standin("psrr", supply_bandpass(scale)))
    assert_measured(done, figures)
    sweep = np.logspace(3, np.log10(30e6), 2000)
    for code in (1, 15):
        for name, frequency in (("1k", 1e3), ("10k", 10e3), ("100k", 100e3), ("1meg", 1e6)):
            expected = supply_gain_db(scale, code, frequency)
            assert figure(figures, f"psrr_code{code}_{name}_db") == pytest.approx(expected, abs=0.05)
        worst = supply_gain_db(scale, code, sweep).max()
        assert figure(figures, f"psrr_code{code}_worst_db") == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize(
    "cell, message",
    [(FLAT, "no ripple reaches out"), (NO_OPERATING_POINT, "operating point could not be simulated")],
    ids=["no_ripple", "no_operating_point"],
)
def test_psrr_no_figures(tmp_path, cell, message):
    done, figures = simulate(tmp_path, "psrr", with_standin("psrr", cell))
    assert done.returncode != 0
    assert not any(name.startswith("psrr_") for name in figures)
    assert message in run_log(tmp_path, "psrr")


# offset
OFFSET_BY_CODE = f"""\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Bcode n vss v={CODE}
Bout out vss v=v(in) + 1e-3*(0.5*v(n) - 6)
.ends nippy_tune
"""


def test_offset_by_code(tmp_path):
    """out sits (0.5 N - 6) mV from vcm at code N."""
    done, figures = simulate(tmp_path, "offset", with_standin("offset", OFFSET_BY_CODE))
    assert_measured(done, figures)
    for code in range(1, 16):
        assert figure(figures, f"offset_code{code}_mv") == pytest.approx(0.5 * code - 6, abs=1e-3)
    assert figure(figures, "offset_worst_mv") == pytest.approx(5.5, abs=1e-3)


def test_offset_no_operating_point(tmp_path):
    done, figures = simulate(tmp_path, "offset", with_standin("offset", NO_OPERATING_POINT))
    assert done.returncode != 0
    assert not any(name.startswith("offset_") for name in figures)
    assert "operating point could not be simulated" in run_log(tmp_path, "offset")


# dc_range
# The stand-in loads the in pin with 100 ohm to a copy of vcm, so the pin moves half as far as
# the source and a deck that reads the source is off by a factor of 2. The copy keeps that
# current out of the fixture's vcm source resistance.
RANGE_GAIN = 0.9
RANGE_ABOVE = 0.15
RANGE_BELOW = 0.08


def compressing(above=RANGE_ABOVE, below=RANGE_BELOW, gain=RANGE_GAIN):
    """Gain g (1 - 3 k x^2) at x = in - vcm, with k set so it is 1% down at x = above and -below."""
    upper = 0.01 / (3 * above**2) if above else 0
    lower = 0.01 / (3 * below**2) if below else 0
    return f"""\
.subckt nippy_tune vdd vss in out vcm ibias pd code0 code1 code2 code3
Rbias ibias vss 100k
Ecopy copy vss vcm vss 1
Rin in copy 100
Bx x vss v=v(in) - v(vcm)
Bout out vss v=v(vcm) + {gain}*(v(x) - (v(x) > 0 ? {upper} : {lower})*v(x)*v(x)*v(x))
.ends nippy_tune
"""


def test_dc_range_asymmetric(tmp_path):
    done, figures = simulate(tmp_path, "dc_range", with_standin("dc_range", compressing()))
    assert_measured(done, figures)
    assert figure(figures, "gain_vcm") == pytest.approx(RANGE_GAIN, rel=1e-3)
    assert figure(figures, "range_above_mv") == pytest.approx(RANGE_ABOVE * 1e3, abs=1)
    assert figure(figures, "range_below_mv") == pytest.approx(RANGE_BELOW * 1e3, abs=1)


@pytest.mark.parametrize(
    "cell, message",
    [
        (compressing(above=0, below=0), r"meas dc upper .* failed"),
        (compressing(gain=0), r"out does not follow in"),
        (NO_OPERATING_POINT, r"operating point could not be simulated"),
    ],
    ids=["no_compression", "no_gain", "no_operating_point"],
)
def test_dc_range_no_figures(tmp_path, cell, message):
    done, figures = simulate(tmp_path, "dc_range", with_standin("dc_range", cell))
    assert done.returncode != 0
    assert not any(name.startswith("range_") for name in figures)
    assert re.search(message, run_log(tmp_path, "dc_range"))
