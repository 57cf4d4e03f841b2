"""The tables of the runs kept outside CI, read from run folders, and where every table generator writes."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("record_tables", ROOT / "doc" / "record_tables.py")
record_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record_tables)
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)
sys.path.insert(0, str(ROOT / "doc" / "plots"))
sys.path.insert(0, str(ROOT))

import wake_table  # noqa: E402
from model import codes  # noqa: E402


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


def test_main_writes_each_table_with_its_line(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "TABLES", tmp_path / "tables")
    monkeypatch.setattr(record_tables, "tables", lambda: iter([("dc_range", ".. list-table::\n")]))
    record_tables.main(["record_tables.py", "abc1234"])
    text = (tmp_path / "tables" / "dc_range.rst").read_text()
    assert text == record_tables.generated_by("abc1234") + "\n\n.. list-table::\n"


def wake_runs():
    """Every figure of every wake-char run, code 3 unparked at ss_hot below vcm."""
    runs = {}
    for corner in wake_table.CORNERS:
        for side in wake_table.SIDES:
            figures = {}
            for code in wake_table.CODES:
                figures.update({
                    f"wake_code{code}_2mv_us": 10.0 + code, f"wake_code{code}_2mv_settled": 1,
                    f"wake_code{code}_tenth_pct_us": 12.0 + code, f"wake_code{code}_tenth_pct_settled": 1,
                    f"wake_code{code}_at40_mv": 0.01 * code, f"park_code{code}_us": 1.5,
                    f"park_code{code}_parked": 1,
                })
            runs[corner, side] = figures
    runs["ss_hot", "below"]["park_code3_parked"] = 0
    runs["ss_hot", "below"]["park_code3_us"] = 40
    return runs


def test_wake_table_writes_both_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(wake_table, "TABLES", tmp_path / "tables")
    wake_table.write("abc1234", wake_runs())
    summary = (tmp_path / "tables" / "wake_char.rst").read_text().splitlines()
    assert summary[0] == wake_table.generated_by("abc1234")
    assert "     - 3 (park)" in summary
    assert "     - > 40" in summary
    codes_text = (tmp_path / "tables" / "wake_char_codes.rst").read_text()
    assert codes_text.startswith(wake_table.generated_by("abc1234") + "\n\nTime to within 2 mV after pd falls (us):\n")
    assert "Largest error from 40 us after pd falls (mV):" in codes_text


# the first line of every generated table names its script, its make target and the commit
GENERATED_BY = re.compile(r"^\.\. Generated by (\S+) \(make ([\w-]+)\) from .+ at commit abc1234; do not edit\.$")


@pytest.mark.parametrize("module", [results_table, record_tables, wake_table, codes])
def test_generators_share_their_first_line(module):
    match = GENERATED_BY.match(module.generated_by("abc1234"))
    assert match, module.generated_by("abc1234")
    assert (ROOT / match.group(1)).is_file()
    assert re.search(rf"^{re.escape(match.group(2))}:", (ROOT / "Makefile").read_text(), flags=re.M)


@pytest.mark.parametrize("module", [results_table, record_tables, wake_table, codes])
def test_generators_write_into_doc_tables(module):
    path = getattr(module, "TABLES", None) or module.RST.parent
    assert path == ROOT / "doc" / "tables"
