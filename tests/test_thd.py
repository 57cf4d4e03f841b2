"""benches/thd.py on waveforms in the layout that the tran deck's wrdata writes."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "thd.py"
CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY = 20e3
AMPLITUDE = 0.15
VCM = 1.0


def write_wave(path, time, out, source):
    lines = [" time            v(out)          v(src)         "]
    lines += [f" {t:.8e}  {o:.8e}  {s:.8e} " for t, o, s in zip(time, out, source)]
    path.write_text("\n".join(lines) + "\n")
    return path


def sine_time(periods=4, steps_per_period=400, jitter=0.0, seed=7):
    """Sample times over whole periods, unevenly spaced when jitter is given, as ngspice steps are."""
    count = periods * steps_per_period
    step = 1 / (FREQUENCY * steps_per_period)
    time = 100e-6 + np.arange(count + 1) * step
    if jitter:
        time[1:-1] += np.random.default_rng(seed).uniform(-jitter, jitter, count - 1) * step
    return time


def tone(time, amplitude=AMPLITUDE, harmonics=()):
    phase = 2 * np.pi * FREQUENCY * time
    wave = VCM + amplitude * np.sin(phase)
    for order, dbc in harmonics:
        wave += amplitude * 10 ** (dbc / 20) * np.sin(order * phase + 0.3 * order)
    return wave


def run(*arguments, env=None):
    env = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "OPENBLAS_NUM_THREADS": "1"} | (env or {})
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def assert_fails(done, figures):
    assert done.returncode != 0
    assert not figures
    assert "thd.py:" in done.stderr


def test_pure_sine(tmp_path):
    time = sine_time()
    done, figures = run(write_wave(tmp_path / "wave.txt", time, tone(time), tone(time)))
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(0, abs=1e-3)
    assert figures["thd_dbc"] < -90


def test_known_harmonics(tmp_path):
    time = sine_time()
    out = tone(time, harmonics=[(2, -30), (3, -40)])
    done, figures = run(write_wave(tmp_path / "wave.txt", time, out, tone(time)))
    assert done.returncode == 0, done.stderr
    assert figures["thd_dbc"] == pytest.approx(10 * np.log10(1e-3 + 1e-4), abs=0.1)
    assert figures["thd_dbc"] == pytest.approx(-29.6, abs=0.1)
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)


def test_uneven_steps(tmp_path):
    time = sine_time(jitter=0.4)
    out = tone(time, harmonics=[(2, -30), (3, -40)])
    done, figures = run(write_wave(tmp_path / "wave.txt", time, out, tone(time)))
    assert done.returncode == 0, done.stderr
    assert figures["thd_dbc"] == pytest.approx(-29.6, abs=0.1)


def test_half_amplitude(tmp_path):
    time = sine_time()
    done, figures = run(write_wave(tmp_path / "wave.txt", time, tone(time, AMPLITUDE / 2), tone(time)))
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_reads_signoff_dir(tmp_path):
    time = sine_time()
    write_wave(tmp_path / "tran_wave.txt", time, tone(time, AMPLITUDE / 2), tone(time))
    done, figures = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_ngspice_wrdata():
    # An RC low-pass with its corner at 20 kHz, written by ngspice itself
    done, figures = run(CASES / "rc_20khz.txt")
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(-3.01, abs=0.01)
    assert figures["thd_dbc"] < -90


def test_missing_file(tmp_path):
    assert_fails(*run(tmp_path / "absent.txt"))


def test_empty_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    assert_fails(*run(path))


def test_header_only(tmp_path):
    time = sine_time()
    path = write_wave(tmp_path / "wave.txt", time, tone(time), tone(time))
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert_fails(*run(path))


def test_garbled_file(tmp_path):
    time = sine_time()
    path = write_wave(tmp_path / "wave.txt", time, tone(time), tone(time))
    lines = path.read_text().splitlines()
    lines[50] = " 1.2e-04  garbage  1.0"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run(path))


def test_binary_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(*run(path))


def test_cut_row(tmp_path):
    time = sine_time()
    path = write_wave(tmp_path / "wave.txt", time, tone(time), tone(time))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].split()[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run(path))


def test_wrong_header(tmp_path):
    time = sine_time()
    path = write_wave(tmp_path / "wave.txt", time, tone(time), tone(time))
    path.write_text(path.read_text().replace("v(src)", "v(in)", 1))
    assert_fails(*run(path))


@pytest.mark.parametrize("periods", [0.5, 3.5])
def test_partial_periods(tmp_path, periods):
    time = 100e-6 + np.linspace(0, periods / FREQUENCY, int(periods * 400) + 1)
    assert_fails(*run(write_wave(tmp_path / "wave.txt", time, tone(time), tone(time))))
