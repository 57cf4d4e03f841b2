"""The high-pass response plot, on synthetic response files of its bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import hp_response_plot  # noqa: E402


def response_run(folder, stop=30e6, skip=None):
    """A run folder as signoff leaves it, with an ideal second-order high-pass at 100 kHz x code."""
    run = folder / "spec" / "response" / "tt"
    run.mkdir(parents=True)
    frequency = np.logspace(3, np.log10(stop), 200)
    for code in range(1, 16):
        if code == skip:
            continue
        x = frequency / (code * 100e3)
        gain = 20 * np.log10(x**2 / np.sqrt((1 - x**2) ** 2 + 2 * x**2))
        rows = "".join(f" {f:.10e} {g:.10e}\n" for f, g in zip(frequency, gain))
        (run / f"response_code{code}.txt").write_text(" frequency gain_db\n" + rows)
    return run


def test_loads_every_code_and_writes_png(tmp_path):
    run = response_run(tmp_path)
    found, curves = hp_response_plot.load(tmp_path)
    assert found == run
    assert sorted(curves) == list(range(1, 16))
    frequency, gain = curves[4]
    assert np.interp(400e3, frequency, gain) == pytest.approx(-3.01, abs=0.05)
    hp_response_plot.main([str(tmp_path), "--out", str(tmp_path / "hp.png")])
    assert (tmp_path / "hp.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("damage, message", [
    ({"stop": 10e6}, "not 1 kHz to 30 MHz"),
    ({"skip": 9}, "response_code9.txt"),
])
def test_short_or_missing_sweep_exits(tmp_path, damage, message):
    response_run(tmp_path, **damage)
    with pytest.raises(SystemExit) as stop:
        hp_response_plot.main([str(tmp_path), "--out", str(tmp_path / "hp.png")])
    assert message in str(stop.value.code)
    assert not (tmp_path / "hp.png").exists()


def test_garbled_file_exits(tmp_path):
    run = response_run(tmp_path)
    path = run / "response_code3.txt"
    path.write_text(path.read_text().replace("e+03", "e+O3", 1))
    with pytest.raises(SystemExit) as stop:
        hp_response_plot.main([str(tmp_path), "--out", str(tmp_path / "hp.png")])
    assert "not numeric" in str(stop.value.code)
