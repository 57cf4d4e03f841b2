"""The records made with the model: the code table and the mismatch histogram."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import codes, histogram  # noqa: E402


def command_log(tmp_path, corner, skip=None):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    lines = [f"model code {code} f0 {98.0 * code:.2f} kHz q 0.7071 peaking 0.000 dB"
             for code in range(1, 16) if code != skip]
    lines += ["model_f0_code15_khz = 1470", "filter_f0_code15_khz = 1453.5", "f0_error_pct = 1.135"]
    lines += [f"model noise {name} {value} uVrms" for name, value in
              (("conveyor1_zp", 150.0), ("conveyor2_zp", 90.5), ("conveyor2_zn", 8.8), ("r0", 6.2), ("rc", 1.9), ("rs", 1.2))]
    lines += ["noise_model_uvrms = 181.3", "noise_filter_uvrms = 178.5"]
    path = folder / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_code_table_known_answer(tmp_path):
    text = codes.table("abc1234", [command_log(tmp_path, "tt")])
    assert "commit abc1234" in text
    assert "     - 1470.0 / 0.707" in text
    assert "     - 1453.5" in text
    assert "     - 1.14" in text.splitlines()[-1]


def test_noise_table_known_answer(tmp_path):
    text = codes.noise_table("abc1234", [command_log(tmp_path, "ss_cold")])
    assert "   * - Model, conveyor1_zp\n     - 150.0" in text
    assert "   * - Transistors, .noise\n     - 178.5" in text


def test_code_table_missing_code_fails(tmp_path):
    with pytest.raises(ValueError, match="1 to 15 expected"):
        codes.table("abc1234", [command_log(tmp_path, "tt", skip=7)])


def synthetic_gains(unit_sigma, common_sigma, samples=6000, seed=1):
    rng = np.random.default_rng(seed)
    weight = np.array([1.0, 2.0, 4.0, 8.0])
    common = rng.normal(0.0, common_sigma, (samples, 1)) * weight
    units = np.column_stack([rng.normal(0.5, unit_sigma, (samples, int(w))).sum(axis=1) for w in weight])
    return units + common


def test_unit_spread_separates_unit_from_common():
    mean, unit, common = histogram.unit_spread(synthetic_gains(0.01, 0.004))
    assert mean == pytest.approx(0.5, rel=1e-3)
    assert unit == pytest.approx(0.01, rel=0.1)
    assert common == pytest.approx(0.004, rel=0.2)


def test_unit_spread_follows_a_factor_of_two():
    _, small, _ = histogram.unit_spread(synthetic_gains(0.005, 0.0))
    _, large, _ = histogram.unit_spread(synthetic_gains(0.01, 0.0))
    assert large / small == pytest.approx(2, rel=0.1)


def test_too_few_samples_fail(tmp_path):
    (tmp_path / "ss_cold_sample_1").mkdir()
    (tmp_path / "ss_cold_sample_1" / "run.log").write_text("code1_alpha_zp_low_re = 0.5\n")
    with pytest.raises(ValueError, match="at least 8"):
        histogram.bank_gains(tmp_path, "zp")


def test_main_writes_both_tables(tmp_path, monkeypatch):
    tables = tmp_path / "tables"
    monkeypatch.setattr(codes, "TABLES", tables)
    codes.main(["codes.py", "abc1234", str(command_log(tmp_path, "tt"))])
    for name, caption in (("model_codes", "Model f0"), ("model_noise", "Output noise")):
        lines = (tables / f"{name}.rst").read_text().splitlines()
        assert lines[0] == codes.generated_by("abc1234")
        assert lines[2].startswith(caption)


def test_tables_land_in_doc_tables():
    assert codes.TABLES == ROOT / "doc" / "tables"
