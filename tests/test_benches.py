from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIGNOFF = shutil.which("signoff")


def _run_bench(tmp_path: Path, bench: str, offset: float, swapped: bool = False) -> list[str]:
    """Run one threshold search on a behavioural comparator and return its printed offsets."""
    if SIGNOFF is None:
        pytest.fail("signoff is not on the path")
    project = tmp_path / "project"
    for folder in ("signoff", "cells", "benches"):
        (project / folder).mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "comparator.limits.toml", project / "signoff")
    shutil.copy(ROOT / "benches" / f"{bench}.sp", project / "benches")
    (project / "signoff" / "comparator.toml").write_text(
        'include = "signoff/comparator.limits.toml"\n'
        '[[cell]]\nname = "comparator"\nlayout = ""\nschematic = "cells/comparator.spice"\n'
        f'[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n'
    )
    win, lose = ("OUTN", "OUTP") if swapped else ("OUTP", "OUTN")
    template = (CASES / "bench_comparator.spice").read_text()
    (project / "cells" / "comparator.spice").write_text(
        template.format(offset=offset, win=win, lose=lose))

    command = [SIGNOFF, "sim", "signoff/comparator.toml", bench, "--corner", "tt", "--schematic",
               "--out", str(tmp_path / "out")]
    if bench == "offset_mc":
        command += ["--samples", "2"]  # the fewest that signoff takes
    subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=600)
    logs = sorted((tmp_path / "out" / "spec" / bench).glob("*/run.log"))
    assert logs, f"no run of {bench} was made"
    values = re.findall(r"^vos_\w*mv = (\S+)$", logs[0].read_text(), re.M)
    assert len(values) == 6, logs[0].read_text()[-2000:]
    return values


# OFFSET SEARCH (±200 MV)
@pytest.mark.parametrize("offset_mv", [3.0, -3.0, 195.0, -195.0])
def test_offset_finds_the_threshold(tmp_path, offset_mv):
    values = _run_bench(tmp_path, "offset", offset_mv / 1000)
    for value in values:
        assert float(value) == pytest.approx(offset_mv, abs=0.05)


@pytest.mark.parametrize("offset_mv", [205.0, -205.0])
def test_offset_outside_the_window_is_nan(tmp_path, offset_mv):
    assert _run_bench(tmp_path, "offset", offset_mv / 1000) == ["nan"] * 6


def test_offset_with_swapped_outputs_is_nan(tmp_path):
    assert _run_bench(tmp_path, "offset", 0.003, swapped=True) == ["nan"] * 6


# MONTE CARLO SEARCH (±50 MV)
@pytest.mark.parametrize("offset_mv", [45.0, -45.0])
def test_offset_mc_finds_the_threshold(tmp_path, offset_mv):
    for value in _run_bench(tmp_path, "offset_mc", offset_mv / 1000):
        assert float(value) == pytest.approx(offset_mv, abs=0.2)


@pytest.mark.parametrize("offset_mv, swapped", [(55.0, False), (-55.0, False), (3.0, True)])
def test_offset_mc_without_a_flip_in_the_window_is_nan(tmp_path, offset_mv, swapped):
    assert _run_bench(tmp_path, "offset_mc", offset_mv / 1000, swapped) == ["nan"] * 6
