# ==============================================================================
# test_runtimes.py: run-time report of a signoff folder
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from ilmlock import runtimes

CASES = Path(__file__).parent / "cases" / "ngspice"

# Logs of a made-up signoff folder, by path and committed case.
TREE = {
    "dev/spec/tran/tt_27C_1v80/run.log":      "tran_everything",
    "dev/spec/tran/ss_125C_1v71/run.log":     "reset",
    "dev/spec/op/tt_27C_1v80/run.log":        "op_dc",
    "dev/spec/quiet/tt_27C_1v80/run.log":     "quiet",
    "dev/spec/probe/tt_27C_1v80/runner.log":  "runner",
    "dev/spec/probe/tt_27C_1v80/early.log":   "early_rusage",
    "dev/spec/probe/tt_27C_1v80/command.log": "runner",
}


def plant(root, tree=TREE):
    for path, name in tree.items():
        target = root / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / f"{name}.log", target)
        if target.name == "run.log":
            target.with_name("run.sp").write_text("* deck\n.end\n")
    return root


@pytest.fixture
def tree(tmp_path):
    root = plant(tmp_path / "signoff")
    (root / "dev/other").mkdir(parents=True)
    (root / "dev/other/flow.log").write_text("placement done\nTotal elapsed time (seconds) = 99.0\n")
    return root


# ------------------------------------------------------------------------------
# Known totals
# ------------------------------------------------------------------------------
def test_collect_finds_every_ngspice_log(tree):
    rows = {path: (values, note) for path, values, note in runtimes.collect(tree)}
    assert sorted(rows) == sorted(path for path in TREE if not path.endswith("command.log"))

    values, note = rows["dev/spec/tran/ss_125C_1v71/run.log"]
    assert note == ""
    assert values["analysis_s"] == pytest.approx(0.0550003, rel=1e-6)
    assert values["points"] == 6375
    assert values["cpu_s"] is None

    values, _ = rows["dev/spec/probe/tt_27C_1v80/runner.log"]
    assert values["cpu_s"] == pytest.approx(0.019, rel=1e-6)
    assert rows["dev/spec/quiet/tt_27C_1v80/run.log"][1] == "no timing lines"
    assert rows["dev/spec/probe/tt_27C_1v80/early.log"][1] == "no timing lines after the last analysis"


def test_report_totals(tree, capsys):
    assert runtimes.main([str(tree)]) == 0
    lines = capsys.readouterr().out.splitlines()
    total = next(line for line in lines if line.startswith("total")).split()
    counted = next(line for line in lines if line.startswith("logs counted")).split()

    # cpu from the runner log alone, the rest from the four logs that time their runs
    assert total[1:] == ["0.019", "0.073", "0.098", "8505"]
    assert counted[2:] == ["1", "4", "4", "4"]
    assert lines[-1] == "6 ngspice logs, 2 without timing lines"
    assert not any("flow.log" in line or "command.log" in line for line in lines)


def test_report_marks_absent_figures(tree, capsys):
    runtimes.main([str(tree)])
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("dev/spec/tran/tt_27C_1v80/run.log"))
    assert line.split()[1:] == ["-", "0.008", "0.015", "1065"]


# ------------------------------------------------------------------------------
# Folders that must fail
# ------------------------------------------------------------------------------
def test_missing_folder_fails(tmp_path, capsys):
    assert runtimes.main([str(tmp_path / "missing")]) != 0
    assert "not a folder" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path)]) != 0


def test_folder_without_ngspice_logs_fails(tmp_path):
    (tmp_path / "flow.log").write_text("placement done\n")
    (tmp_path / "command.log").write_text((CASES / "runner.log").read_text())
    assert runtimes.main([str(tmp_path)]) != 0


def test_garbled_timing_line_fails(tree, capsys):
    log = tree / "dev/spec/tran/tt_27C_1v80/run.log"
    log.write_text(log.read_text().replace("Accepted timepoints = 1065", "Accepted timepoints = many"))
    assert runtimes.main([str(tree)]) != 0
    assert "run.log" in capsys.readouterr().err


def test_usage_without_a_folder_fails():
    assert runtimes.main([]) != 0
