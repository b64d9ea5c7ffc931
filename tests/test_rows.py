import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "rows"
SPEC = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "rows.py")
rows = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rows)


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(lines)
    return path


def entry(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_either_limit(tmp_path, monkeypatch, order):
    monkeypatch.chdir(ROOT)
    lines = [["gain", "tt", "2.0", "", "schematic"], ["gain", "ss_cold", "1.8", "", "extracted"],
             ["gain", "ff_hot", "2.25", "", "extracted"], ["current", "tt", "9.5", "uA", "schematic"],
             ["current", "ff_hot", "12.0", "uA", "schematic"]][::order]
    text = rows.table(CASES / "config.toml", values(tmp_path, lines))
    assert entry(text, "gain") == ["1.7 to 2.3", "2.25", "ff_hot", "0.05", "bench"]
    assert entry(text, "current") == ["at most 10 uA", "12", "ff_hot", "-2", "bench"]
    assert entry(text, "settle")[1] == "not run"


def test_included_rows_come_first(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = rows.table(CASES / "config.toml", values(tmp_path, []))
    names = [line.split("- ")[1] for line in text.splitlines() if line.startswith("   * - ") and "Row" not in line]
    assert names == ["gain", "current", "settle"]


def test_unknown_row_and_missing_file_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        rows.table(CASES / "config.toml", values(tmp_path, [["noise", "tt", "1", "", "schematic"]]))
    with pytest.raises(SystemExit):
        rows.table(CASES / "missing.toml", values(tmp_path, []))
    with pytest.raises((SystemExit, ValueError)):
        rows.table(CASES / "config.toml", values(tmp_path, [["gain", "tt", "two", "", "schematic"]]))


def test_label_names_stretch_and_stimulus():
    assert rows.label({"name": "thd", "stretch": True}) == "thd (stretch, 1 MHz tone)"
    assert rows.label({"name": "noise", "stretch": True}) == "noise (stretch)"
    assert rows.label({"name": "gain"}) == "gain"
