import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

CASE = Path(__file__).parent / "cases" / "results_run"
ROWS = [
    {"name": "vout_typical", "min": 0.36, "max": 0.44, "unit": "V"},
    {"name": "replica_current", "max": 6, "unit": "%"},
    {"name": "phase_margin", "min": 45, "unit": "deg"},
]


def test_table_takes_the_worst_at_each_corner():
    lines = results_table.table(CASE, ROWS, ["tt", "ss_cold", "ff_hot"]).splitlines()
    assert lines[2] == "| vout_typical | at least 0.36 and at most 0.44 V | 0.378 |  |  | no block | met |"
    assert lines[3] == "| replica_current | at most 6 % | 4.5 | 5.5 |  | no block | met |"
    assert lines[4] == "| phase_margin | at least 45 deg | 76.4 | 41 | 75.2 | no block | open (pending) |"


def test_worst_in_both_orders():
    row = {"name": "r", "min": 0.36, "max": 0.44}
    assert results_table.worst(row, [0.43, 0.37]) == 0.37
    assert results_table.worst(row, [0.37, 0.435]) == 0.435
    assert results_table.worst({"name": "r", "max": 6}, [5.9, 1.0]) == 5.9
    assert results_table.worst({"name": "r", "max": 6}, [1.0, 5.9]) == 5.9


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.table(tmp_path, ROWS, ["tt"])
    shutil.copytree(CASE, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "vout_typical,tt,abc,V,configured\n")
    with pytest.raises(results_table.TableError):
        results_table.table(tmp_path / "run", ROWS, ["tt"])
