"""The CLI: verbs listed, one-line errors, the hand report runs ngspice for V_EB."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tigmo.cli import main


def run(*args):
    src = str(Path(__file__).resolve().parents[1] / "src")
    return subprocess.run([sys.executable, "-m", "tigmo", *args], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": src})


def test_help_lists_verbs():
    out = run("--help").stdout
    for verb in ("tools", "hand", "spec"):
        assert verb in out


def test_spec_unknown_block_is_one_line_error():
    r = run("spec", "nosuch")
    assert r.returncode == 1
    assert r.stderr.count("\n") == 1 and "spec file not found" in r.stderr


def test_missing_pdk_is_one_line_error(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["tools"]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "sky130A models not found" in err


def test_missing_tool_is_named(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    assert main(["tools"]) == 1
    assert "'ngspice' not found" in capsys.readouterr().err


@pytest.mark.sim
def test_hand_report_runs():
    r = run("hand")
    assert r.returncode == 0, r.stderr
    assert "K = " in r.stdout and "VEB1 = " in r.stdout
