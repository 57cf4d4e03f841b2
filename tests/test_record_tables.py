"""The tables of the runs kept outside CI, read from run folders."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("record_tables", ROOT / "doc" / "record_tables.py")
record_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record_tables)


def run_folder(build, bench, corner, text, name="run.log"):
    folder = build / "outside_ci" / f"{bench}_{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_figures_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    run_folder(tmp_path, "dc_range", "tt", "Doing analysis\ngain_vcm = 9.944e-01\nrange_above_mv = 271.2\n")
    values = record_tables.figures("outside_ci", "dc_range", "tt")
    assert values == {"gain_vcm": [0.9944], "range_above_mv": [271.2]}
    rows = record_tables.per_corner("outside_ci", "dc_range", ["tt"], [("gain_vcm", ".4f"), ("range_above_mv", ".0f")])
    assert rows == [["tt", "0.9944", "271"]]


def test_missing_run_or_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    with pytest.raises(ValueError, match="expected one run folder"):
        record_tables.figures("outside_ci", "dc_range", "tt")
    run_folder(tmp_path, "dc_range", "tt", "gain_vcm = 0.99\n")
    with pytest.raises(ValueError, match="range_above_mv was not printed"):
        record_tables.per_corner("outside_ci", "dc_range", ["tt"], [("range_above_mv", ".0f")])


def test_garbled_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    run_folder(tmp_path, "dc_range", "tt", "gain_vcm = nope\n")
    with pytest.raises(ValueError, match="unreadable"):
        record_tables.figures("outside_ci", "dc_range", "tt")


def test_pick_takes_the_worst_in_either_order():
    assert record_tables.need({"pm_deg": [64.9, 59.3]}, "pm_deg", "x", min) == 59.3
    assert record_tables.need({"pm_deg": [59.3, 64.9]}, "pm_deg", "x", min) == 59.3
    assert record_tables.need({"pm_deg": [59.3, 64.9]}, "pm_deg", "x") == 64.9


HISTOGRAM = """\
zp unit gain 0.50191, unit sigma 0.402%, common sigma 0.228%
zn unit gain 0.44437, unit sigma 3.370%, common sigma 0.303%
corner ss_cold: 4000 draws, nominal ratio error 3.17%
ratio error mean 3.17%, sigma 0.50%, 99.9th percentile 4.67%, worst 5.02%
within 5%: 0.9998, within 2%: 0.0080
"""


def test_histogram_row_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    (tmp_path / "outside_ci").mkdir()
    (tmp_path / "outside_ci" / "histogram_ss_cold.log").write_text(HISTOGRAM)
    assert record_tables.histogram_row("ss_cold") == [
        "ss_cold", "0.402", "3.370", "4000", "3.17", "3.17", "0.50", "4.67", "5.02", "99.98", "0.8"]


def test_histogram_without_its_summary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    (tmp_path / "outside_ci").mkdir()
    (tmp_path / "outside_ci" / "histogram_ss_cold.log").write_text(HISTOGRAM.replace("within 5%", "inside 5%"))
    with pytest.raises(ValueError, match="summary"):
        record_tables.histogram_row("ss_cold")
