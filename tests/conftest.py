from __future__ import annotations

import os
import subprocess
import sys
import types
from dataclasses import dataclass, field
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DRAFT = REPO / "designs" / "comparator_v0.json"
VERSION1 = REPO / "designs" / "comparator_v1.json"


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str


def run_cli(*args: str, cwd: Path | None = None, env: dict | None = None) -> Run:
    """Run ``python -m niaset ARGS`` in a subprocess, as a user would."""
    full_env = dict(os.environ)
    full_env["PYTHONPATH"] = str(REPO) + os.pathsep + full_env.get("PYTHONPATH", "")
    if env:
        for key, value in env.items():
            if value is None:
                full_env.pop(key, None)
            else:
                full_env[key] = value
    proc = subprocess.run(
        [sys.executable, "-m", "niaset", *args],
        cwd=cwd or REPO,
        env=full_env,
        capture_output=True,
        text=True,
        timeout=120,
    )
    return Run(proc.returncode, proc.stdout, proc.stderr)


@pytest.fixture
def cli():
    return run_cli


@dataclass
class StubLayout:
    """Stands in for niaset.layout, so that the layout command's checks run without Magic."""

    calls: list = field(default_factory=list)

    def write_layout(self, sizing, out_dir):
        self.calls.append((sizing, out_dir))


@pytest.fixture
def stub_layout(monkeypatch):
    """Install a fake niaset.layout whose write_layout only records its calls."""
    stub = StubLayout()
    module = types.ModuleType("niaset.layout")
    module.write_layout = stub.write_layout
    monkeypatch.setitem(sys.modules, "niaset.layout", module)
    return stub


def files_under(folder: Path) -> set[Path]:
    return {p for p in folder.rglob("*")}
