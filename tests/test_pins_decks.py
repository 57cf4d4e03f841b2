"""The pins decks of both sections on a stand-in whose pin currents, impedance and thresholds are known."""

import math

import pytest

from test_decks import BENCHES, assert_measured, figure, simulate

CELLS = {"pins": ("nippy_tune", ["xr0"], ["xsp0", "xsn0"]),
         "pins_hp": ("nippy_tune_hp", ["xr0a", "xr0b"], ["xsp0"])}
R0_THRESHOLD = 0.61
CONVEYOR_THRESHOLDS = (0.62, 0.63)
PD_THRESHOLD = 0.83
RIN = 10e3
ROUT = 1e3
RBIAS = 70e3


def inverter(node, threshold, pin):
    """Linear within 45 mV of its threshold, so that the deck's interpolation reads it exactly."""
    return f"B{node} {node} vss v=max(0, min(v(vdd), v(vdd)/2 - 20*(v({pin}) - {threshold})))\n"


def standin(bench, pd_threshold=PD_THRESHOLD):
    cell, banks, switches = CELLS[bench]
    conveyor = "".join(inverter(f"xsum_{switch}_codeb", "{threshold}", "code0") for switch in switches)
    return f"""\
.subckt bank code0 vdd vss
{inverter("cb0", R0_THRESHOLD, "code0")}.ends bank
.subckt conveyor code0 vdd vss threshold=0.5
{conveyor}.ends conveyor
.subckt ladder code0 vdd vss
XC1 code0 vdd vss conveyor threshold={CONVEYOR_THRESHOLDS[0]}
XC2 code0 vdd vss conveyor threshold={CONVEYOR_THRESHOLDS[1]}
.ends ladder
.subckt {cell} vdd vss in out vcm ibias pd code0 code1 code2 code3
Rin in vcm {RIN}
Rout out vss {ROUT}
Rbias ibias vss {RBIAS}
{"".join(f"{bank.upper()} code0 vdd vss bank{chr(10)}" for bank in banks)}XL code0 vdd vss ladder
{inverter("pdb", pd_threshold, "pd")}.ends {cell}
"""


def with_standin(bench, cell):
    deck = (BENCHES / f"{bench}.spice").read_text()
    include = f".include $ROOT/cells/{CELLS[bench][0]}.spice\n"
    assert deck.count(include) == 1
    return deck.replace(include, cell)


@pytest.mark.parametrize("bench", ["pins", "pins_hp"])
def test_pins_known_answer(tmp_path, bench):
    done, figures = simulate(tmp_path, bench, with_standin(bench, standin(bench)))
    assert_measured(done, figures)

    # the tone reaches vcm through the source, Rin and the fixture's 50 ohm, and no DC flows
    assert figure(figures, "vcm_dc_ua") == pytest.approx(0, abs=1e-3)
    assert figure(figures, "in_dc_ua") == pytest.approx(0, abs=1e-3)
    assert figure(figures, "vcm_ac_ua") == pytest.approx(0.15 / (RIN + 150) * 1e6, rel=0.01)

    ibias = figure(figures, "ibias_v")
    assert ibias == pytest.approx(RBIAS * figure(figures, "ibias_ua") * 1e-6, rel=1e-3)
    assert figure(figures, "ibias_headroom_v") == pytest.approx(1.8 - ibias, abs=1e-4)

    # Rout beside the deck's 2 pF load
    for code in (1, 15):
        for point, frequency in (("1k", 1e3), ("cutoff", code * 100e3), ("10meg", 10e6)):
            expected = ROUT / math.hypot(1, 2 * math.pi * frequency * 2e-12 * ROUT)
            assert figure(figures, f"zout_code{code}_{point}_ohm") == pytest.approx(expected, rel=1e-3)

    banks = ["code0_r0_threshold_v"] if bench == "pins" else ["code0_r0a_threshold_v", "code0_r0b_threshold_v"]
    for name in banks:
        assert figure(figures, name) == pytest.approx(R0_THRESHOLD, abs=1e-4)
    for number, threshold in zip((1, 2), CONVEYOR_THRESHOLDS):
        assert figure(figures, f"code0_conveyor{number}_threshold_v") == pytest.approx(threshold, abs=1e-4)
    if bench == "pins":
        assert figure(figures, "code0_conveyor2_zn_threshold_v") == pytest.approx(CONVEYOR_THRESHOLDS[1], abs=1e-4)
    assert figure(figures, "pd_threshold_v") == pytest.approx(PD_THRESHOLD, abs=1e-4)


def test_pd_that_never_switches_is_not_measured(tmp_path):
    done, figures = simulate(tmp_path, "pins_hp", with_standin("pins_hp", standin("pins_hp", pd_threshold=5)))
    assert done.returncode != 0
    assert "pd_threshold_v" not in figures
