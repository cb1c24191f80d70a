"""scripts/datasheet_table.py: the characteristics table from a run's values."""
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table as table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "values_small.csv"
LINES = (table.Line("error", "Error", "all", "block level, extracted"),
         table.Line("ldo_pm_light", "Light", "all", "whole circuit, extracted", worst="min"),
         table.Line("ldo_pm_heavy", "Heavy", "all", "whole circuit, extracted", worst="min"))


def row_cells(text, parameter):
    line = next(line for line in text.splitlines() if line.startswith(parameter + " "))
    return line.split()


def test_least_typical_and_greatest_over_the_corners():
    text = table.table(table.read_values(CASE), "run of test", LINES)
    assert "from the run of test" in text.splitlines()[0]
    assert row_cells(text, "Error")[2:5] == ["0.4375", "0.4375", "0.875"]


def test_typical_is_the_typical_corners_worst_in_either_order():
    values = table.read_values(CASE)
    # the smaller margin comes first in one row and last in the other
    assert table.summary(values["ldo_pm_light"], False, "min")[:3] == (52.2, 53.1, 63.4)
    assert table.summary(values["ldo_pm_heavy"], False, "min")[:3] == (53.3, 53.3, 73.3)
    assert table.summary(values["ldo_pm_heavy"], False, "max")[1] == 73.3


def test_samples_count_only_where_the_row_is_about_them():
    values = table.read_values(CASE)
    assert table.summary(values["trim_target"], False)[:3] == (0.10, 0.10, 0.10)
    assert table.summary(values["trim_target"], True)[:3] == (0.10, 0.10, 0.50)


def test_a_row_without_values_fails():
    with pytest.raises(table.ValuesError, match="no values of row supply_current"):
        table.table(table.read_values(CASE), "run", (table.Line("supply_current", "I", "", ""),))


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\nerror,typical,0.4x,C,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nerror,typical,0.4,C\n", "4 fields"),
    ("row,where,value\nerror,typical,0.4\n", "header"),
    ("row,where,value,unit,netlist\nerror,warm,0.4,C,schematic\n", "no known corner"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(table.ValuesError, match=message):
        table.table(table.read_values(path), "run", LINES[:1])


def test_a_missing_file_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_table.py"), str(tmp_path / "none.csv"),
                             "run", str(tmp_path / "out.rst")], capture_output=True, text=True)
    assert result.returncode == 1 and "datasheet_table:" in result.stderr
    assert not (tmp_path / "out.rst").exists()
