"""The structured result every check returns, and the helpers that run external tools."""
from __future__ import annotations

import shutil
import subprocess
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any, Sequence

from tigmo import TigmoError

FIRST_N = 10  # how many first errors a result keeps


@dataclass
class CheckResult:
    """Outcome of one check: pass/fail, an error count, the first errors, time and extras."""

    check: str  # e.g. "klayout_drc", "magic_drc", "extract", "lvs", "symmetry", "rings"
    passed: bool
    count: int  # errors found (0 on a pass)
    errors: list[str] = field(default_factory=list)  # first errors, one line each
    runtime_s: float = 0.0
    details: dict[str, Any] = field(default_factory=dict)

    def summary(self) -> str:
        state = "PASS" if self.passed else "FAIL"
        first = f"; first: {self.errors[0]}" if self.errors and not self.passed else ""
        return f"{self.check}: {state} ({self.count} errors, {self.runtime_s:.1f} s){first}"

    def to_dict(self) -> dict[str, Any]:
        return asdict(self)


def require_tool(tool: str) -> str:
    """Path of ``tool`` on PATH, or a one-line TigmoError."""
    path = shutil.which(tool)
    if path is None:
        raise TigmoError(f"required tool '{tool}' not found on PATH")
    return path


def run_tool(cmd: Sequence[str], cwd: Path, log: Path, timeout_s: float = 900) -> tuple[int, str, float]:
    """Run ``cmd`` in ``cwd``; stdout+stderr go to ``log``. Returns (rc, text, seconds)."""
    require_tool(cmd[0])
    t0 = time.monotonic()
    try:
        p = subprocess.run(list(cmd), cwd=cwd, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise TigmoError(f"{cmd[0]} timed out after {timeout_s:.0f} s (log: {log})") from None
    text = p.stdout + p.stderr
    log.write_text(text)
    return p.returncode, text, time.monotonic() - t0
