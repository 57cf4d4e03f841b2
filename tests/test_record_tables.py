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
SPEC = importlib.util.spec_from_file_location("oxide_corner", ROOT / "runs" / "oxide_corner.py")
oxide_corner = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(oxide_corner)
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
    monkeypatch.setattr(record_tables, "hp_tables", lambda: iter([]))
    monkeypatch.setattr(record_tables, "pins_tables", lambda: iter([]))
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


@pytest.mark.parametrize("module", [results_table, record_tables, wake_table, codes, oxide_corner])
def test_generators_share_their_first_line(module):
    match = GENERATED_BY.match(module.generated_by("abc1234"))
    assert match, module.generated_by("abc1234")
    assert (ROOT / match.group(1)).is_file()
    assert re.search(rf"^{re.escape(match.group(2))}:", (ROOT / "Makefile").read_text(), flags=re.M)


@pytest.mark.parametrize("module", [results_table, record_tables, wake_table, codes, oxide_corner])
def test_generators_write_into_doc_tables(module):
    path = getattr(module, "TABLES", None) or module.RST.parent
    assert path == ROOT / "doc" / "tables"


# the high-pass section's tables and the pins tables
def bench_folder(build, config, bench, corner, text, name="run.log"):
    folder = build / config / f"{bench}_{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def lines(**values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def crossing_runs(build):
    for number, corner in enumerate(record_tables.CROSSINGS):
        bench_folder(build, "crossings_hp", "ac", corner,
                     "code 1 f0 97.5 kHz peaking 0.04 dB passband -0.5 dB\n"
                     + lines(f0_code1_khz=97.5 + number, ratio_error_pct=1.234, peaking_db=0.0456))
        # one pm_deg a code; the table takes the worse
        bench_folder(build, "crossings_hp", "xloop", corner, lines(pm_deg=64.9) + lines(pm_deg=59.26))
        bench_folder(build, "crossings_hp", "tran", corner, "", name="run.log")
        bench_folder(build, "crossings_hp", "tran", corner, lines(gain_db=-0.123, thd_dbc=-55.55), name="post.log")
        bench_folder(build, "crossings_hp", "wake", corner, lines(settle_mv=0.0021, out_settled_v=1.19))


def test_hp_crossings_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    crossing_runs(tmp_path)
    rows = record_tables.hp_crossing_rows()
    assert len(rows) == 6
    assert rows[0] == ["ss_cold_hv", "97.5", "1.23", "0.046", "59.3", "-55.5", "-0.12", "0.002"]
    assert rows[5][:2] == ["sf_hot", "102.5"]


def test_hp_crossings_without_a_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    crossing_runs(tmp_path)
    (tmp_path / "crossings_hp" / "wake_fs_hot" / "spec" / "wake" / "fs_hot" / "run.log").unlink()
    with pytest.raises(ValueError, match="no figures"):
        record_tables.hp_crossing_rows()


def hp_runs(build):
    for corner in record_tables.CORNERS:
        bench_folder(build, "outside_ci_hp", "feedthrough", corner, "".join(
            f"feedthrough_code{code}_{point}_db=  {-20.04 - code - index:e}\n"
            for code in (1, 15) for index, point in enumerate(("100k", "500k", "2meg"))))
        bench_folder(build, "outside_ci_hp", "offset", corner,
                     lines(**{f"offset_code{code}_mv": -5.16 + code / 100 for code in record_tables.CODES}))
    for corner in ("ss_cold", "ss_hot"):
        bench_folder(build, "outside_ci_hp", "tran", corner, lines(gain_db=-0.456, thd_dbc=-38.04), name="post.log")
    bench_folder(build, "outside_ci_hp", "response", "tt", "".join(
        lines(passband=-0.6, f3db=98e3 * code) + lines(**{f"f0_code{code}_khz": 98.04 * code,
                                                          f"stopband_code{code}_db": -42.16})
        for code in record_tables.CODES))


def test_hp_tables_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    crossing_runs(tmp_path)
    hp_runs(tmp_path)
    made = dict(record_tables.hp_tables())
    assert list(made) == ["crossings_hp", "hp_feedthrough", "hp_offset", "hp_tran_600mv", "hp_response"]
    assert "   * - tt\n     - -21.0\n     - -22.0\n     - -23.0\n     - -35.0\n     - -36.0\n     - -37.0\n" \
        in made["hp_feedthrough"]
    assert "   * - 15\n     - -5.0\n     - -5.0\n" in made["hp_offset"]
    assert "   * - ss_hot\n     - -38.0\n     - -0.46\n" in made["hp_tran_600mv"]
    assert "   * - 15\n     - 1470.6\n     - -42.2\n" in made["hp_response"]
    assert "Half-Gm" not in made["crossings_hp"]


def test_hp_response_without_a_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    crossing_runs(tmp_path)
    hp_runs(tmp_path)
    log = tmp_path / "outside_ci_hp" / "response_tt" / "spec" / "response" / "tt" / "run.log"
    log.write_text(log.read_text().replace("stopband_code7_db", "stopband_code7"))
    with pytest.raises(ValueError, match="stopband_code7_db was not printed"):
        dict(record_tables.hp_tables())


PINS = {
    "vcm_dc_ua": 2.2455, "vcm_ac_ua": 27.547, "in_dc_ua": 23.202, "ibias_v": 0.69727, "ibias_headroom_v": 1.10273,
    "ibias_ua": 9.9612, "zout_code1_1k_ohm": 855.26, "zout_code1_cutoff_ohm": 55043.4, "zout_code1_10meg_ohm": 694.3,
    "zout_code15_1k_ohm": 103.48, "zout_code15_cutoff_ohm": 3518.9, "zout_code15_10meg_ohm": 704.9,
    "code0_conveyor1_threshold_v": 0.70924, "code0_conveyor2_threshold_v": 0.70924, "pd_threshold_v": 0.8123,
}
LOW_PASS = {"code0_r0_threshold_v": 0.70924, "code0_conveyor2_zn_threshold_v": 0.70924}
HIGH_PASS = {"code0_r0a_threshold_v": 0.70924, "code0_r0b_threshold_v": 0.71188}


def pins_runs(build, low_pass=None, high_pass=None):
    for config, own in (("outside_ci", low_pass or LOW_PASS), ("outside_ci_hp", high_pass or HIGH_PASS)):
        for corner in record_tables.CORNERS:
            bench_folder(build, config, "pins", corner,
                         "code0_coarse_v      =  7.10e-01\n" + "".join(f"{name}=  {value:e}\n"
                                                                        for name, value in {**PINS, **own}.items()))


def test_pins_tables_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    pins_runs(tmp_path)
    made = dict(record_tables.pins_tables())
    assert list(made) == ["pins_currents", "pins_ibias", "pins_zout", "pins_thresholds"]
    assert "   * - low-pass\n     - tt\n     - 2.25\n     - 27.5\n     - 23.20\n" in made["pins_currents"]
    assert "   * - high-pass\n     - ss_hot\n     - 0.697\n     - 1.103\n     - 9.96\n" in made["pins_ibias"]
    assert "   * - low-pass\n     - ff_hot\n     - 855\n     - 55043\n     - 694\n     - 103\n     - 3519\n     - 705\n" \
        in made["pins_zout"]
    thresholds = made["pins_thresholds"]
    assert "   * - low-pass\n     - tt\n     - 0.709\n     - 0.709\n     - 0.812\n" in thresholds
    assert "   * - high-pass\n     - tt\n     - 0.709 to 0.712\n     - 0.709\n     - 0.812\n" in thresholds
    assert thresholds.count("   * - ") == 11


def test_pins_zero_has_no_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    pins_runs(tmp_path, high_pass={**HIGH_PASS, "in_dc_ua": -1.38e-11, "vcm_dc_ua": -0.26})
    currents = dict(record_tables.pins_tables())["pins_currents"]
    assert "   * - high-pass\n     - tt\n     - -0.26\n     - 27.5\n     - 0.00\n" in currents


def test_pins_without_an_inverter_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    pins_runs(tmp_path, high_pass={"code0_r0a_threshold_v": 0.70924})
    with pytest.raises(ValueError, match="outside_ci_hp pins tt: code0_r0b_threshold_v was not printed"):
        dict(record_tables.pins_tables())


def test_pins_garbled_or_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "BUILD", tmp_path)
    with pytest.raises(ValueError, match="expected one run folder"):
        dict(record_tables.pins_tables())
    pins_runs(tmp_path)
    log = tmp_path / "outside_ci" / "pins_ss_cold" / "spec" / "pins" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("2.245500e+00", "2.24x"))
    with pytest.raises(ValueError, match="unreadable"):
        dict(record_tables.pins_tables())


def test_main_writes_only_the_named_groups(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "TABLES", tmp_path / "tables")
    monkeypatch.setattr(record_tables, "tables", lambda: pytest.fail("the low-pass tables were made"))
    monkeypatch.setattr(record_tables, "hp_tables", lambda: iter([("hp_offset", "a\n")]))
    monkeypatch.setattr(record_tables, "pins_tables", lambda: iter([("pins_ibias", "b\n")]))
    record_tables.main(["record_tables.py", "abc1234", "high-pass", "pins"])
    assert sorted(path.name for path in (tmp_path / "tables").iterdir()) == ["hp_offset.rst", "pins_ibias.rst"]
    assert (tmp_path / "tables" / "pins_ibias.rst").read_text() == record_tables.generated_by("abc1234") + "\n\nb\n"
    with pytest.raises(SystemExit):
        record_tables.main(["record_tables.py", "abc1234", "hp"])


def test_main_writes_nothing_when_a_group_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record_tables, "TABLES", tmp_path / "tables")
    monkeypatch.setattr(record_tables, "BUILD", tmp_path / "build")
    monkeypatch.setattr(record_tables, "hp_tables", lambda: iter([("hp_offset", "a\n")]))
    with pytest.raises(SystemExit) as stopped:
        record_tables.main(["record_tables.py", "abc1234", "high-pass", "pins"])
    assert stopped.value.code == 1
    assert list((tmp_path / "tables").iterdir()) == []
