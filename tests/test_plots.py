"""The readers behind the datasheet plots, on small synthetic files."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import f0_error_plot  # noqa: E402
import step_plot  # noqa: E402
from plotdata import CORNERS, InputError, f0_errors, find_ac_logs, read_ac_log, read_wrdata  # noqa: E402


def ac_log(f0_code1_khz=100.0, skip=None, extra=""):
    """An ac run.log with simulator chatter around the code lines, where f0 is exactly code x f0_code1_khz."""
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code in range(1, 16):
        if code != skip:
            lines.append(f"code {code} f0 {code * f0_code1_khz:g} kHz peaking 0.04 dB")
        lines.append(f"f3db                =  {code * f0_code1_khz * 1e3:e}")
    return "\n".join(lines) + "\n" + extra


def write_run(folder, corner, text):
    log = folder / "spec" / "ac" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


# ac logs
def test_ac_log_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(ac_log(f0_code1_khz=98.0 * 1.02))
    figures = read_ac_log(log)
    assert figures[15] == pytest.approx((15 * 99.96, 0.04))

    ratio, nominal = f0_errors(figures)
    assert ratio == pytest.approx([0.0] * 15, abs=1e-9)
    assert nominal == pytest.approx([2.0] * 15)


def test_ac_log_ratio_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(ac_log().replace("code 8 f0 800 kHz", "code 8 f0 840 kHz"))
    ratio, _ = f0_errors(read_ac_log(log))
    assert ratio[7] == pytest.approx(5.0)
    assert ratio[6] == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    ac_log(skip=7),
    ac_log(extra="code 3 f0 300 kHz peaking 0.04 dB\n"),
    ac_log().replace("code 5 f0 500 kHz", "code 5 f0 nan kHz"),
    ac_log().replace("code 5 f0 500 kHz", "code 5 f0 0 kHz"),
    ac_log().replace("code 5 f0 500 kHz", "code five f0 500 kHz"),
    "",
])
def test_ac_log_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(InputError):
        read_ac_log(log)


def test_ac_log_missing_fails(tmp_path):
    with pytest.raises(InputError, match="can't read"):
        read_ac_log(tmp_path / "run.log")


# both layouts of the ac runs
def test_logs_of_one_full_run(tmp_path):
    for corner in CORNERS:
        write_run(tmp_path, corner, ac_log())
    logs = find_ac_logs([tmp_path])
    assert list(logs) == list(CORNERS)
    assert logs["ss_hot"] == tmp_path / "spec/ac/ss_hot/run.log"


def test_logs_of_one_run_per_corner(tmp_path):
    for corner in CORNERS:
        write_run(tmp_path / f"ac_{corner}", corner, ac_log())
    logs = find_ac_logs(sorted(tmp_path.iterdir()))
    assert logs["ff_hot"] == tmp_path / "ac_ff_hot/spec/ac/ff_hot/run.log"


def test_logs_missing_corner_fails(tmp_path):
    for corner in CORNERS[:-1]:
        write_run(tmp_path, corner, ac_log())
    with pytest.raises(InputError, match=CORNERS[-1]):
        find_ac_logs([tmp_path])


def test_logs_twice_fails(tmp_path):
    for folder in ("first", "second"):
        for corner in CORNERS:
            write_run(tmp_path / folder, corner, ac_log())
    with pytest.raises(InputError, match="both"):
        find_ac_logs([tmp_path / "first", tmp_path / "second"])


# wrdata files
WAVE = """ time              v(out)            v(src)
 0.0000000000e+00  9.9450000000e-01  1.0000000000e+00
 1.0000000000e-06  9.9450000000e-01  1.1000000000e+00
 2.0000000000e-06  1.0937000000e+00  1.1000000000e+00
"""


def test_wrdata_known_answer(tmp_path):
    path = tmp_path / "step_code1.txt"
    path.write_text(WAVE)
    columns = read_wrdata(path, ["time", "v(out)"])
    assert list(columns["time"]) == [0.0, 1e-6, 2e-6]
    assert columns["v(out)"][-1] == pytest.approx(1.0937)


@pytest.mark.parametrize("text", [
    "",
    WAVE.replace("v(out)", "v(in)"),
    WAVE + " 3.0000000000e-06  1.09\n",
    WAVE.replace("1.0937000000e+00", "1.09x7000000e+00"),
    WAVE.replace("1.0937000000e+00", "nan"),
    WAVE.splitlines()[0] + "\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "step_code1.txt"
    path.write_text(text)
    with pytest.raises(InputError):
        read_wrdata(path, ["time", "v(out)", "v(src)"])


# the scripts stop with a message
def test_f0_plot_without_logs_exits(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        f0_error_plot.main([str(tmp_path), "--out", str(tmp_path / "f0.png")])
    assert "f0_error_plot: no spec/ac/CORNER/run.log" in str(stop.value.code)
    assert not (tmp_path / "f0.png").exists()


def test_f0_plot_writes_png(tmp_path):
    for corner in CORNERS:
        write_run(tmp_path, corner, ac_log())
    f0_error_plot.main([str(tmp_path), "--out", str(tmp_path / "f0.png")])
    assert (tmp_path / "f0.png").read_bytes()[:4] == b"\x89PNG"


def test_step_plot_short_wave_exits(tmp_path):
    for code in step_plot.STEP_CODES:
        (tmp_path / f"step_code{code}.txt").write_text(WAVE)
    with pytest.raises(SystemExit) as stop:
        step_plot.main([str(tmp_path), "--out", str(tmp_path / "step.png")])
    assert "short of" in str(stop.value.code)
