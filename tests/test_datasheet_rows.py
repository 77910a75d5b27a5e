import importlib.util
import os

import pytest

from conftest import CASES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("datasheet_rows", os.path.join(ROOT, "scripts", "datasheet_rows.py"))
rows = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rows)
HERE = os.path.join(CASES, "datasheet")


def table():
    values = rows.read_values(os.path.join(HERE, "values.csv"))
    limits = rows.read_limits([os.path.join(HERE, "limits.toml")])
    return {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[1:-1]]
            for line in rows.table(values, limits).splitlines()[2:]}


def test_a_row_over_its_limit_at_one_corner_is_not_met():
    t = table()
    assert t["top"][2:4] == ["4.00", "6.00"]
    assert t["top"][-1] == "**not met**"


def test_the_temperatures_of_a_corner_give_a_range_and_a_miss():
    t = table()
    assert t["low"][2] == "600 to 700"
    assert t["low"][3] == "500"
    assert t["low"][-1] == "**not met**"


def test_the_worst_sample_of_a_max_row_is_the_largest_and_of_a_min_row_the_least():
    t = table()
    assert t["spread"][5].startswith("worst 2.50 (sample 2)")
    assert t["spread"][-1] == "met"
    assert t["least"][5].startswith("worst 3.00 (sample 2)")
    assert t["least"][-1] == "**not met**"


def test_a_row_without_figures_is_stated():
    t = table()
    assert t["unbuilt"][-1] == "not in this run"
    assert t["unbuilt"][-2] == "flow (OpenROAD)"


def test_a_garbled_or_missing_values_file_fails():
    with pytest.raises(rows.RowsError, match="not a number"):
        rows.read_values(os.path.join(HERE, "garbled.csv"))
    with pytest.raises(rows.RowsError, match="no such file"):
        rows.read_values(os.path.join(HERE, "none.csv"))


def test_the_doc_needs_its_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("no markers\n")
    assert rows.main([os.path.join(HERE, "values.csv"), "a run", "--limits", os.path.join(HERE, "limits.toml"),
                      "--doc", str(doc)]) == 1
    doc.write_text(f"head\n{rows.BEGIN}\nold\n{rows.END}\ntail\n")
    assert rows.main([os.path.join(HERE, "values.csv"), "a run", "--limits", os.path.join(HERE, "limits.toml"),
                      "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "old" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "| top |" in text
