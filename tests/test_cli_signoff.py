"""The final sign-off table of `make` (`python -m tigmo signoff`): passes only when every row of
the block passes in both views, and fails on a failed row or a missing result file (planted)."""
import json
import types

import pytest

import tigmo.cli as cli
from tigmo import TigmoError
from tigmo.spec import load_spec


def _write(build, block, view, fail=None):
    spec = load_spec(block)
    rows = [dict(figure=r.id, brief="b", limit="l", view=view, n=1, typ=1.0, worst=1.0, worst_cond="tt/27C/1.8V",
                 margin=0.1, passed=r.id != fail, errors=[]) for r in spec.rows if r.id != "supply"]
    f = build / block / ("check.json" if view == "schematic" else "layout/check_layout.json")
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps({"rows": rows, "measurements": []}))


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def test_signoff_passes_when_every_row_passes(build, capsys):
    _write(build, "bandgap", "schematic")
    _write(build, "bandgap", "layout")
    cli.cmd_signoff(types.SimpleNamespace(block="bandgap"))
    assert "sign-off: PASS" in capsys.readouterr().out


def test_signoff_fails_on_a_failed_layout_row(build):
    _write(build, "bandgap", "schematic")
    _write(build, "bandgap", "layout", fail="psrr_1k")
    with pytest.raises(TigmoError, match="bandgap layout"):
        cli.cmd_signoff(types.SimpleNamespace(block="bandgap"))


def test_signoff_fails_on_a_missing_result(build):
    _write(build, "bandgap", "schematic")
    with pytest.raises(TigmoError, match="bandgap layout"):
        cli.cmd_signoff(types.SimpleNamespace(block="bandgap"))
