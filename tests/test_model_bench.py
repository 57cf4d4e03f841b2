"""The model bench's readers and its parameters from block figures, on known answers."""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402
from model import bench_hp, highpass, ladder  # noqa: E402

R_LOAD = 29.0e3
R_X = 100.0
BETA = 0.998
BETA_LAG_DEG = -2.6
ALPHA = 0.502
ALPHA_LEAD_DEG = 0.55
WEIGHTS = (1.0, 2.0, 4.0, 8.0)


def block_figures(weights=WEIGHTS, alpha=ALPHA, beta=BETA):
    """Figures as benches/model_conveyor.spice prints them, for an ideal bank of given weights."""
    figures = {}

    def put(code, name, band, value):
        figures[f"code{code}_{name}_{band}_re"] = value.real
        figures[f"code{code}_{name}_{band}_im"] = value.imag

    for code in (1, 2, 4, 8, 15):
        gain = alpha * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        for band, lag, lead in (("low", 0.0, 0.0), ("high", BETA_LAG_DEG, ALPHA_LEAD_DEG)):
            put(code, "beta_y1", band, beta * R_LOAD / (R_LOAD + R_X) * cmath.rect(1, math.radians(lag)))
            put(code, "beta_y2", band, beta * R_LOAD / (R_LOAD + R_X) * cmath.rect(1, math.radians(lag)))
            put(code, "alpha_zp", band, gain * cmath.rect(1, math.radians(lead)))
            put(code, "alpha_zn", band, 0.9 * gain * cmath.rect(1, math.radians(-2 * lead)))
            put(code, "r_load", band, complex(R_LOAD, 0))
            put(code, "r_out", band, complex(R_X, 0))
            put(code, "y_zp", band, complex(code * 6.8e-8, 2 * math.pi * 1.5e6 * 120e-15))
            put(code, "y_zn", band, complex(code * 1.6e-6, 2 * math.pi * 1.5e6 * 80e-15))
            put(code, "y_y1", band, complex(0, 2 * math.pi * 1.5e6 * 30e-15))
            put(code, "y_y2", band, complex(0, 2 * math.pi * 1.5e6 * 20e-15))
    return figures


# readers

def test_figures_are_read_and_other_lines_skipped():
    log = "Circuit: x\nc2_f = 4.514466e-11\n f3db                =  1.300996e+06\nrc_ohm = 3.398192e+02\n"
    assert bench.read_figures(log, "deck") == {"c2_f": 4.514466e-11, "f3db": 1.300996e6, "rc_ohm": 339.8192}


@pytest.mark.parametrize("line", ["rc_ohm = abc", "rc_ohm = nan", "rc_ohm = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(bench.BenchError):
        bench.read_figures(f"c2_f = 1e-11\n{line}\n", "deck")


def test_spectrum_is_squared(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       onoise_spectrum\n 1.0e+02  2.0e-10 \n 1.0e+03  1.0e-10 \n")
    freq, density = bench.read_spectrum(path)
    assert freq == [100.0, 1000.0]
    assert density == pytest.approx([4e-20, 1e-20], rel=1e-12)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(tmp_path / "absent.txt")
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       onoise_spectrum\n 1.0e+02  x \n")
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)
    path.write_text(" frequency       onoise_spectrum\n 1.0e+02  1e-10 \n")
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)


# parameters

def test_conveyor_parameters_known_answer():
    tree, r_load = bench.conveyor_params(block_figures(), ("zp", "zn"))
    assert r_load == pytest.approx(R_LOAD)
    assert tree["r_x_ohm"] == pytest.approx(R_X)

    # the loaded gain is turned back into the open-circuit one
    assert tree["beta_y1"]["dc"] == pytest.approx(BETA, rel=1e-12)
    assert tree["beta_y1"]["phase_deg"] == pytest.approx(BETA_LAG_DEG, abs=1e-9)
    assert tree["alpha_zp"]["dc"] == pytest.approx(ALPHA, rel=1e-12)
    assert tree["alpha_zp"]["phase_deg"] == pytest.approx(ALPHA_LEAD_DEG, abs=1e-9)
    assert tree["alpha_zn"]["dc"] == pytest.approx(0.9 * ALPHA, rel=1e-12)
    assert tree["alpha_zn"]["phase_deg"] == pytest.approx(-2 * ALPHA_LEAD_DEG, abs=1e-9)
    assert tree["weights_zp"] == pytest.approx(list(WEIGHTS), rel=1e-12)
    assert tree["g_zp_s"] == pytest.approx([6.8e-8, 15 * 6.8e-8])
    assert tree["g_zn_s"] == pytest.approx([1.6e-6, 15 * 1.6e-6])
    assert tree["c_zp_f"] == pytest.approx(120e-15)
    assert tree["c_zn_f"] == pytest.approx(80e-15)
    assert tree["c_y1_f"] == pytest.approx(30e-15)
    assert tree["c_y2_f"] == pytest.approx(20e-15)


def test_factor_of_two_moves_the_right_parameter():
    base, _ = bench.conveyor_params(block_figures(), ("zp",))
    alpha, _ = bench.conveyor_params(block_figures(alpha=2 * ALPHA), ("zp",))
    beta, _ = bench.conveyor_params(block_figures(beta=2 * BETA), ("zp",))
    weight, _ = bench.conveyor_params(block_figures(weights=(1.0, 2.0, 4.0, 16.0)), ("zp",))
    assert alpha["alpha_zp"]["dc"] == pytest.approx(2 * base["alpha_zp"]["dc"])
    assert alpha["weights_zp"] == pytest.approx(base["weights_zp"])
    assert beta["beta_y1"]["dc"] == pytest.approx(2 * base["beta_y1"]["dc"])
    assert beta["alpha_zp"]["dc"] == pytest.approx(base["alpha_zp"]["dc"])
    assert weight["weights_zp"] == pytest.approx([1.0, 2.0, 4.0, 16.0])
    assert weight["alpha_zp"]["dc"] == pytest.approx(base["alpha_zp"]["dc"])


def test_missing_block_figure_fails():
    figures = block_figures()
    del figures["code8_alpha_zp_low_im"]
    with pytest.raises(bench.BenchError, match="code8_alpha_zp_low_im"):
        bench.conveyor_params(figures, ("zp",))


# wiring of the drawn section

def section_netlist(core_in=80e-15, core_x1=9e-15):
    """An extraction of the core and its leaves with round wire capacitances."""
    leaves = {
        "dvcc": {"y1": 5e-15, "y2": 6e-15, "zn": 7e-15, "zp": 8e-15, "x": 2e-15, "xs": 1e-15},
        "r0_bank": {"out": 19e-15},
        "shunt_c0": {"out": 3e-15},
        "integrator": {"c2": 4e-15},
        "x_resistor": {"x": 0.5e-15},
    }
    lines = []
    for cell, ports in leaves.items():
        lines.append(f".subckt {cell} {' '.join(ports)} vss")
        lines += [f"Cw{k} {port} vss {value:.6g}" for k, (port, value) in enumerate(ports.items())]
        lines.append(f".ends {cell}")
    # in and x1 are split over two capacitors, one of them to another net, to check the sums
    lines += [".subckt nippy_tune_core in out c2 x1 x1s x2 x2s vss",
              "X0 in out vss sky130_fd_pr__res_high_po w=1 l=10",
              f"Cw0 in vss {core_in - 10e-15:.6g}", "Cw1 in out 1e-14",
              "Cw2 out vss 1.2e-13", "Cw3 c2 vss 9e-14",
              f"Cw4 x1 vss {core_x1 - 1e-15:.6g}", "Cw5 x1 c2 1e-15", "Cw6 x1s vss 3e-15",
              "Cw7 x2 vss 1.1e-14", "Cw8 x2s vss 3e-15", ".ends nippy_tune_core"]
    return "\n".join(lines) + "\n"


def test_section_loads_known_answer(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(section_netlist())
    loads = bench.section_loads(path)
    # in: 80 fF less conveyor 1's y1 and conveyor 2's zn
    assert loads["c_n1_f"] == pytest.approx(80e-15 - 5e-15 - 7e-15)
    # out: 120 + 10 (from in) less y2, zp, R0 and C0
    assert loads["c_n2_f"] == pytest.approx(130e-15 - 6e-15 - 8e-15 - 19e-15 - 3e-15)
    # c2: 90 + 1 (from x1) less zp, y1 and the integrator
    assert loads["c_c2_f"] == pytest.approx(91e-15 - 8e-15 - 5e-15 - 4e-15)
    # X: node and sense together, less the conveyor's x and xs and the resistor, then the mean
    first = 9e-15 + 3e-15 - 3.5e-15
    second = 11e-15 + 3e-15 - 3.5e-15
    assert loads["c_x_f"] == pytest.approx((first + second) / 2)


def test_section_loads_follow_the_section(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(section_netlist(core_in=90e-15, core_x1=29e-15))
    loads = bench.section_loads(path)
    assert loads["c_n1_f"] == pytest.approx(78e-15)
    assert loads["c_x_f"] == pytest.approx((27.5e-15 + 10.5e-15) / 2)


def test_section_loads_fail_on_missing_or_garbled_netlists(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.section_loads(tmp_path / "absent.spice")
    path = tmp_path / "cells.spice"
    path.write_text(section_netlist().replace("Cw3 c2 vss 9e-14", "Cw3 c2 vss 9e-14f"))
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.section_loads(path)
    path.write_text(section_netlist().replace(".subckt integrator", ".subckt other"))
    with pytest.raises(bench.BenchError, match="integrator"):
        bench.section_loads(path)
    path.write_text(section_netlist(core_in=5e-15))
    with pytest.raises(bench.BenchError, match="negative"):
        bench.section_loads(path)


def test_deck_parameter_is_set_once(tmp_path):
    text = ".param code = 15\n.param x_wire = 10f\nCwx x 0 {x_wire}\n"
    assert ".param x_wire = 2.5e-14\n" in bench.set_params(text, {"x_wire": 25e-15}, "deck")
    with pytest.raises(bench.BenchError, match="x_wire"):
        bench.set_params("Cwx x 0 10f\n", {"x_wire": 25e-15}, "deck")


# high-pass section

HP_PASSIVES = {
    "cs_f": 39.9e-12,
    "cs_bottom_f": 0.6e-12,
    "c2_f": 17.0e-12,
    "rc_ohm": 840.0,
    "r0_code1_ohm": 27.9e3,
    "r0_code15_f": 0.39e-12,
}
HP_ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}


def test_low_pass_parameters_known_answer():
    passives = {"rc_ohm": 300.0, "c2_f": 44.6e-12, "c0_f": 20.2e-12, "r0_code1_ohm": 55.2e3,
                "r0_code15_f": 0.22e-12}
    loads = {"c_n1_f": 31e-15, "c_n2_f": 47e-15, "c_c2_f": 66e-15, "c_x_f": 12e-15}
    params = bench.build_params(HP_ENV, block_figures(), passives, loads, [1.0, 1e9], [1e-24, 1e-24],
                                [1e-24, 1e-24])
    params = ladder.validate(params)
    assert params["passives"]["rvcm_ohm"] == 50.0
    assert params["passives"]["r0_unit_ohm"] == pytest.approx(55.2e3)
    assert params["passives"]["c_n1_f"] == pytest.approx(31e-15)
    assert params["passives"]["c_n2_f"] == pytest.approx(47e-15 + 0.22e-12)
    assert params["passives"]["c_c2_f"] == pytest.approx(66e-15)
    assert "alpha_zn" in params["conveyor2"] and "alpha_zn" not in params["conveyor1"]


def test_high_pass_parameters_known_answer():
    params = highpass.validate(bench_hp.build_params(HP_ENV, block_figures(), HP_PASSIVES))
    passives = params["passives"]
    assert passives["r0_unit_ohm"] == pytest.approx(2 * 27.9e3)
    assert passives["c_out_f"] == pytest.approx(50e-15 + 0.39e-12)
    assert passives["c_in_f"] == pytest.approx(0.6e-12)
    assert passives["c_c2_f"] == pytest.approx(50e-15)
    assert passives["rvcm_ohm"] == 50.0
    assert passives["r1_ohm"] == passives["r3_ohm"] == pytest.approx(R_LOAD)

    # one block stands for both conveyors, Z+ only
    first, second = params["conveyor1"], params["conveyor2"]
    assert first == second
    assert first["alpha_zp"]["dc"] == pytest.approx(ALPHA, rel=1e-12)
    assert not any("zn" in key for key in first)
    first["alpha_zp"]["dc"] *= 2
    assert second["alpha_zp"]["dc"] == pytest.approx(ALPHA, rel=1e-12)


def test_high_pass_parameters_give_a_cutoff():
    params = bench_hp.build_params(HP_ENV, block_figures(), HP_PASSIVES)
    f0, q, _ = highpass.cutoff(params, 15)
    assert 1e6 < f0 < 2e6
    assert 0.6 < q < 0.9


def test_missing_high_pass_figure_fails():
    passives = dict(HP_PASSIVES)
    del passives["cs_bottom_f"]
    with pytest.raises(bench.BenchError, match="cs_bottom_f"):
        bench_hp.build_params(HP_ENV, block_figures(), passives)


@pytest.mark.parametrize("model, measured", [(1010.0, 1000.0), (990.0, 1000.0)])
def test_f0_error_either_side(model, measured, capsys):
    figures = {"filter_f0_khz": measured / 1e3, "filter_q": 0.7}
    assert bench.agreement(model, 0.75, figures) == pytest.approx(1.0)
    printed = capsys.readouterr().out
    assert f"model_f0_code15_khz = {model / 1e3:.6g}" in printed
    assert "filter_q_code15 = 0.7" in printed


def test_agreement_needs_the_filter_figure():
    with pytest.raises(bench.BenchError):
        bench.agreement(1000.0, 0.7, {"filter_q": 0.7})


def test_parents_lose_their_includes(tmp_path):
    path = bench.parents_without_includes(tmp_path, bench_hp.PARENTS)
    text = path.read_text()
    assert ".include" not in text.lower()
    for name in ("gic", "hp_integrator", "nippy_tune_hp", "series_cs", "x_resistor"):
        assert f".subckt {name} " in text
    assert ".subckt nippy_tune " not in text
    low_pass = bench.parents_without_includes(tmp_path).read_text()
    assert ".subckt nippy_tune " in low_pass
    assert ".subckt gic " not in low_pass and ".include" not in low_pass.lower()


def run_high_pass_bench(env):
    return subprocess.run([sys.executable, "-m", "model.bench_hp"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_high_pass_bench_needs_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = run_high_pass_bench(env)
    assert done.returncode != 0
    assert "not set: SIGNOFF_HEADER" in done.stderr


def test_high_pass_bench_stops_on_a_failed_simulation(tmp_path):
    absent = str(tmp_path / "absent.spice")
    env = dict(os.environ, SIGNOFF_HEADER=absent, SIGNOFF_NETLIST=absent,
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    done = run_high_pass_bench(env)
    assert done.returncode != 0
    assert done.stderr.startswith("error: model_conveyor")
    assert "f0_error_pct" not in done.stdout
