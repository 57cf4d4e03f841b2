"""The oxide-corner runs: the deck they build, the figures they read and the table they make."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("oxide_corner", ROOT / "runs" / "oxide_corner.py")
oxide_corner = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(oxide_corner)

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
f3db                =  1.449024e+06
code 15 f0 1449.02 kHz peaking 0.00168419 dB
f0_code1_khz = 9.7886460000e+01
f0_code4_khz = 3.9054360000e+02
f0_code8_khz = 7.7828480000e+02
f0_code15_khz = 1.4490240000e+03
ratio_error_pct = 1.3126023763e+00
peaking_db = 4.0738762980e-02
Note: Simulation executed from .control section
"""


def test_log_known_answer():
    values = oxide_corner.parse_log(LOG)
    assert values == {"f0_code1_khz": 97.88646, "f0_code4_khz": 390.5436, "f0_code8_khz": 778.2848,
                      "f0_code15_khz": 1449.024, "ratio_error_pct": 1.3126023763, "peaking_db": 0.04073876298}


@pytest.mark.parametrize("bad, message", [
    (LOG.replace("peaking_db = 4.0738762980e-02\n", ""), "peaking_db not printed"),
    (LOG.replace("9.7886460000e+01", "nan"), "f0_code1_khz unreadable"),
    (LOG.replace("9.7886460000e+01", "9.78x"), "f0_code1_khz unreadable"),
    (LOG + "ratio_error_pct = 1.0\n", "printed twice"),
    (LOG.replace("code 15 f0", " meas ac f3db when gain=-3.000000e+00 failed!\ncode 15 f0"), "ngspice error"),
    ("Error: unknown subckt: xdut vdd_dut 0 in out nippy_tune\n" + LOG, "ngspice error"),
    ("", "not printed"),
])
def test_garbled_or_failed_log_fails(bad, message):
    with pytest.raises(ValueError, match=message):
        oxide_corner.parse_log(bad)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_deck_replaces_the_leaves_and_root(tmp_path):
    write(tmp_path / "cells" / "top.spice", ".include mid.spice\n.subckt top a\nXM a mid\n.ends top\n")
    write(tmp_path / "cells" / "mid.spice", ".subckt mid a\nXL a leaf\n.ends mid\n.subckt leaf a\nR1 a 0 1\n.ends leaf\n")
    deck = write(tmp_path / "benches" / "ac.spice", "title\n.include $ROOT/cells/top.spice\nX1 n top\n.end\n")
    lines = oxide_corner.flatten(deck, drop={"leaf"}, root=tmp_path, title=True)
    assert lines == [f"* .include {tmp_path}/cells/top.spice", "* .include mid.spice",
                     ".subckt mid a", "XL a leaf", ".ends mid", ".subckt top a", "XM a mid", ".ends top",
                     "X1 n top", ".end"]


def test_deck_with_models_or_missing_include_fails(tmp_path):
    deck = write(tmp_path / "ac.spice", "title\n.lib /x/sky130.lib.spice tt\n")
    with pytest.raises(ValueError, match="sets no models"):
        oxide_corner.flatten(deck, root=tmp_path, title=True)
    deck = write(tmp_path / "ac.spice", "title\n.include $ROOT/cells/none.spice\n")
    with pytest.raises(FileNotFoundError, match="none.spice"):
        oxide_corner.flatten(deck, root=tmp_path, title=True)


def test_header_takes_the_rescap_files_of_the_corner(tmp_path):
    for name in ("sky130.lib.spice", "r+c/res_high__cap_high.spice", "r+c/res_high__cap_high__lin.spice"):
        write(tmp_path / name, "")
    corner = {"process": "ss", "vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"}
    lines = oxide_corner.header("ss_cold", corner, "reltol=1e-4", tmp_path)
    assert lines[1:] == [f".lib {tmp_path}/sky130.lib.spice ss",
                         "* resistors and capacitors as the library's section hh sets them",
                         f".include {tmp_path}/r+c/res_high__cap_high.spice",
                         f".include {tmp_path}/r+c/res_high__cap_high__lin.spice",
                         ".option reltol=1e-4", ".temp -40", ".param vdd=1.62"]
    typical = dict(corner, process="tt", res="typical", cap="typical")
    assert oxide_corner.header("tt", typical, "", tmp_path)[1:] == [f".lib {tmp_path}/sky130.lib.spice tt",
                                                                   ".temp -40", ".param vdd=1.62"]
    with pytest.raises(FileNotFoundError, match="res_low__cap_low"):
        oxide_corner.header("ss_hot", dict(corner, res="low", cap="low"), "", tmp_path)


def test_skewed_corners_take_ss_hot_conditions():
    _, bench, config = oxide_corner.section_config(ROOT / "benches" / "ac.spice")
    corners = oxide_corner.corners(config)
    assert bench == "ac"
    assert corners["sf_hot"] == dict(corners["ss_hot"], process="sf")
    assert corners["fs_hot"] == {"process": "fs", "vdd": 1.62, "temp": 85.0, "res": "low", "cap": "low"}
    assert list(corners)[:5] == ["tt", "ss_cold", "ff_hot", "ss_cold_rclow", "ss_hot"]


def run_folder(build, name, corner, log, commit="abc1234", changed=()):
    folder = build / f"ac_{name}"
    write(folder / "run.log", log)
    write(folder / "run.json", json.dumps({"deck": "benches/ac.spice", "corner": name, **corner,
                                           "commit": commit, "changed": list(changed)}))


def test_table_known_answer_and_missing_run(tmp_path):
    deck = ROOT / "benches" / "ac.spice"
    _, _, config = oxide_corner.section_config(deck)
    corners = oxide_corner.corners(config)
    write(tmp_path / "check_ac" / "spec" / "ac" / "tt" / "run.log", LOG)
    for name, corner in corners.items():
        run_folder(tmp_path, name, corner, LOG, changed=["benches/ac.spice"])
    text = oxide_corner.table([deck], tmp_path)
    assert text.splitlines()[0] == (".. Generated by runs/oxide_corner.py (make oxide-corner) from the runs under "
                                    "build/oxide/ at commit abc1234 with uncommitted changes to benches/ac.spice; "
                                    "do not edit.")
    assert "   * - ss_cold\n     - ss, 1.62 V, -40 C, high\n     - 97.89\n     - 1449.0\n     - 1.31\n     - 0.041\n" in text
    assert "   * - tt, combined models (signoff sim)\n     - tt, 1.80 V, 27 C, typical\n" in text
    (tmp_path / "ac_fs_hot" / "run.log").unlink()
    with pytest.raises(FileNotFoundError, match="ac_fs_hot"):
        oxide_corner.table([deck], tmp_path)
    run_folder(tmp_path, "fs_hot", corners["fs_hot"], LOG.replace("ratio_error_pct", "ratio"))
    with pytest.raises(ValueError, match="ratio_error_pct not printed"):
        oxide_corner.table([deck], tmp_path)
    run_folder(tmp_path, "fs_hot", corners["fs_hot"], LOG, commit="def5678")
    with pytest.raises(ValueError, match="different commits"):
        oxide_corner.table([deck], tmp_path)


def test_table_is_written_into_doc_tables_with_its_line(tmp_path):
    deck = ROOT / "benches" / "ac.spice"
    _, _, config = oxide_corner.section_config(deck)
    corners = oxide_corner.corners(config)
    build, tables = tmp_path / "build", tmp_path / "tables"
    tables.mkdir()
    write(build / "check_ac" / "spec" / "ac" / "tt" / "run.log", LOG)
    for name, corner in corners.items():
        run_folder(build, name, corner, LOG)
    oxide_corner.write_table([deck], build, tables)
    text = (tables / "oxide_corner.rst").read_text()
    assert text.splitlines()[0] == oxide_corner.generated_by("abc1234")
    assert text == oxide_corner.table([deck], build)
    assert oxide_corner.TABLES == ROOT / "doc" / "tables"

    # a run that fails leaves the old table in place
    (build / "ac_ss_hot" / "run.log").write_text(LOG.replace("peaking_db", "peaking"))
    with pytest.raises(ValueError, match="peaking_db not printed"):
        oxide_corner.write_table([deck], build, tables)
    assert (tables / "oxide_corner.rst").read_text() == text


def test_high_pass_deck_has_its_own_configuration():
    path, bench, config = oxide_corner.section_config(ROOT / "benches" / "hp_ac.spice")
    assert (path.name, bench) == ("nippy_tune_hp.toml", "ac")
    assert list(oxide_corner.corners(config)) == ["tt", "ss_cold", "ff_hot", "ss_cold_rclow", "ss_hot", "sf_hot",
                                                  "fs_hot"]
