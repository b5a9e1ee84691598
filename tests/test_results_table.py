import pathlib
import shutil

import pytest

from conftest import CASES
from elba import results_table

SOURCE = CASES / "results_table"
README = f"# ELBA\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\nafter\n"


@pytest.fixture
def workspace(tmp_path):
    run = tmp_path / "run" / "spec"
    run.mkdir(parents=True)
    shutil.copy(SOURCE / "values.csv", run / "values.csv")
    (tmp_path / "config.toml").write_text("")
    (tmp_path / "pending").write_text("elba:spec:model_agreement  no model bench yet\n")
    (tmp_path / "README.md").write_text(README)
    return tmp_path


def generate(workspace):
    return results_table.main([str(workspace / "run"), "--label", "a test run",
                               "--limits", str(SOURCE / "limits.toml"), "--config", str(SOURCE / "limits.toml"),
                               "--pending", str(workspace / "pending"), "--readme", str(workspace / "README.md")])


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


def test_table_states_and_worst(workspace):
    assert generate(workspace) == 0
    text = (workspace / "README.md").read_text()
    assert text.startswith("# ELBA") and text.endswith("after\n") and "old" not in text
    noise = line_of(text, "noise_100k")
    assert "| 8.5 nV/rtHz | 19.5 nV/rtHz | ss_hot, worst of 2 |" in noise and noise.endswith("| missed |")
    offset = line_of(text, "offset_calibrated")
    assert "| 120 uV | -180 uV | ss_hot vrail=0.8, worst of 3 |" in offset and offset.endswith("| met |")
    assert line_of(text, "model_agreement").endswith("| no bench yet | pending |")


def test_worst_in_both_orders():
    row = {"min": -250, "max": 250}
    figures = [("a", -180.0, "uV", "schematic"), ("b", 200.0, "uV", "schematic")]
    assert results_table.worst(row, figures)[1] == 200.0
    assert results_table.worst(row, figures[::-1])[1] == 200.0


def test_missing_values_fail(workspace):
    (workspace / "run" / "spec" / "values.csv").unlink()
    assert generate(workspace) == 1
    assert (workspace / "README.md").read_text() == README


def test_garbled_value_fails(workspace):
    path = workspace / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("8.5", "eight"))
    assert generate(workspace) == 1


def test_row_without_figure_or_pending_fails(workspace):
    (workspace / "pending").write_text("")
    assert generate(workspace) == 1


def test_sources_by_bench():
    drawn = ["elba_ota"]
    assert results_table.figure_source({"figure": "noise.vn_100k_nv"}, {"schematic"}, drawn) == "extracted elba_ota, rest schematic"
    assert results_table.figure_source({"figure": "model.code_error"}, {"schematic"}, drawn) == "model against extracted elba_ota, rest schematic"
    assert results_table.figure_source({"figure": "logic.failures"}, {"configured"}, drawn) == "RTL and model in Icarus"
    assert results_table.figure_source({"figure": "flow.hold_fast_ns"}, {"configured"}, drawn) == "routed elba_cal, sky130hd"
    assert results_table.figure_source({"figure": "noise.vn_100k_nv"}, {"schematic"}, []) == "schematic"
