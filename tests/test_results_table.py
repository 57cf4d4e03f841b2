"""The results tables made from signoff's spec/table.md."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff at code 1 | at least 75, at most 133 | 82.126 | kHz | ff_hot | 82.126 | 120.4 | met on the schematic |
| Worst \\|f0(N)/(N f0(1)) - 1\\| | at most 5 | 3.4736 | % | ss_hot | 0.42939 | 3.4736 | met on the schematic |
| Model against transistors, f0 at code 15 | at most 3 |  | % |  |  |  | not measured |
"""


def test_table_known_answer(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = [dict(row, Section="low-pass") for row in results_table.read_table(path)]
    assert [row["Row"] for row in rows][1] == "Worst |f0(N)/(N f0(1)) - 1|"
    block = results_table.markdown("abc1234", rows)
    assert "| low-pass | Cutoff at code 1 | at least 75, at most 133 kHz | 82.126 kHz | ff_hot | met on the schematic | extracted section |" in block
    assert "Worst \\|f0(N)/(N f0(1)) - 1\\|" in block
    assert "| not measured |" in block
    assert "model against extracted section" in block
    assert "commit abc1234" in block
    assert "     - Worst \\|f0(N)/(N f0(1)) - 1\\|" in results_table.restructured("abc1234", rows)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| Row | Limit", "| Name | Limit"))
    with pytest.raises(ValueError):
        results_table.read_table(path)
    path.write_text(TABLE.splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        results_table.read_table(path)


def test_readme_markers_must_be_there():
    with pytest.raises(ValueError):
        results_table.rewrite_readme("no markers here", "block")
    text = f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    assert results_table.rewrite_readme(text, "new") == "head\nnew\ntail\n"


def test_main_writes_the_readme_block_and_the_table(tmp_path, monkeypatch):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n")
    monkeypatch.setattr(results_table, "README", readme)
    monkeypatch.setattr(results_table, "RST", tmp_path / "doc" / "tables" / "results_table.rst")
    other = tmp_path / "other.md"
    other.write_text(TABLE.replace("Cutoff at code 1", "High-pass cutoff at code 1"))
    results_table.main(["results_table.py", "abc1234", f"low-pass={table}", f"high-pass={other}"])
    text = readme.read_text()
    assert "| low-pass | Cutoff at code 1 |" in text
    assert "| high-pass | High-pass cutoff at code 1 |" in text
    assert text.index("| low-pass |") < text.index("| high-pass |")
    lines = (tmp_path / "doc" / "tables" / "results_table.rst").read_text().splitlines()
    assert lines[0] == results_table.generated_by("abc1234")
    assert "   * - low-pass" in lines
    assert "     - Cutoff at code 1" in lines


@pytest.mark.parametrize("argument", ["table.md", "=table.md", "low-pass="])
def test_main_needs_section_and_table(tmp_path, monkeypatch, argument):
    (tmp_path / "table.md").write_text(TABLE)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(results_table, "README", tmp_path / "README.md")
    with pytest.raises(SystemExit):
        results_table.main(["results_table.py", "abc1234", argument])


def test_table_lands_in_doc_tables():
    assert results_table.RST == ROOT / "doc" / "tables" / "results_table.rst"


def test_each_section_names_its_netlists(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = [dict(row, Section="high-pass") for row in results_table.read_table(path)]
    block = results_table.markdown("abc1234", rows)
    assert "| extracted conveyors, bias and R0 banks; schematic passives |" in block
    assert "| model against extracted conveyors, bias and R0 banks; schematic passives |" in block
    with pytest.raises(ValueError, match="band-pass"):
        results_table.markdown("abc1234", [dict(rows[0], Section="band-pass")])
