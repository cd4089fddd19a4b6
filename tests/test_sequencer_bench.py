# ==============================================================================
# test_sequencer_bench.py   figure parsing and exits of benches/sequencer.py
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import sequencer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequencer"
SCRIPT = ROOT / "benches" / "sequencer.py"


def read(name):
    return (CASES / name).read_text()


def run_bench(tmp_path, path):
    environment = dict(os.environ, PATH=path, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# Stand-ins for iverilog and vvp
def fake_tools(folder, log, reset_log):
    folder.mkdir()
    iverilog = folder / "iverilog"
    iverilog.write_text('#!/bin/sh\nwhile [ $# -gt 0 ]; do [ "$1" = -o ] && : > "$2"; shift; done\nexit 0\n')
    vvp = folder / "vvp"
    vvp.write_text(f'#!/bin/sh\ncase "$2" in\n  *reset_tb.vvp) exec /bin/cat {reset_log} ;;\n  *) exec /bin/cat {log} ;;\nesac\n')
    for tool in (iverilog, vvp):
        tool.chmod(0o755)
    return str(folder)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_figure_is_read():
    assert sequencer.read_figure(read("two_failures.log"), "failures") == 2


@pytest.mark.parametrize("case, name", [("truncated.log", "failures"),
                                        ("reset_void.log", "reset_unknown_outputs")])
def test_missing_figure_raises(case, name):
    with pytest.raises(sequencer.BenchError, match="no"):
        sequencer.read_figure(read(case), name)


def test_garbled_figure_raises():
    with pytest.raises(sequencer.BenchError, match="unreadable"):
        sequencer.read_figure(read("garbled.log"), "failures")


def test_repeated_figure_raises():
    with pytest.raises(sequencer.BenchError, match="2 lines"):
        sequencer.read_figure(read("duplicated.log"), "failures")


# ------------------------------------------------------------------------------
# Exit status
# ------------------------------------------------------------------------------

def test_missing_tool_exits_nonzero(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_bench(tmp_path, str(empty))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert result.stdout == ""


def test_finished_runs_print_figures(tmp_path):
    tools = fake_tools(tmp_path / "tools", CASES / "two_failures.log", CASES / "reset_clean.log")
    result = run_bench(tmp_path, tools)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 2", "reset_unknown_outputs = 0"]


@pytest.mark.parametrize("log, reset_log", [("garbled.log", "reset_clean.log"),
                                            ("two_failures.log", "reset_void.log"),
                                            ("truncated.log", "reset_clean.log")])
def test_unfinished_run_exits_nonzero(tmp_path, log, reset_log):
    tools = fake_tools(tmp_path / "tools", CASES / log, CASES / reset_log)
    result = run_bench(tmp_path, tools)
    assert result.returncode != 0
    assert result.stdout == ""
