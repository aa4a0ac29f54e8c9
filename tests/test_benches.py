from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIGNOFF = shutil.which("signoff")


def _run_bench(tmp_path: Path, bench: str, offset: float, swapped: bool = False,
               slope: float = 0.0, kicks: tuple[float, float] = (0.0, 0.0), memory: float = 0.0,
               without: tuple[str, ...] = (), model: str = "bench_comparator.spice") -> str:
    """Run one bench on a behavioural comparator and return its run log."""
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
    template = (CASES / model).read_text()
    # a garbled model: the lines of the named elements taken out
    template = "".join(line for line in template.splitlines(keepends=True) if line.split(" ", 1)[0] not in without)
    (project / "cells" / "comparator.spice").write_text(
        template.format(offset=offset, slope=slope, memory=memory, win=win, lose=lose,
                        kickp=kicks[0], kickn=kicks[1]))

    command = [SIGNOFF, "sim", "signoff/comparator.toml", bench, "--corner", "tt", "--schematic",
               "--out", str(tmp_path / "out")]
    if bench == "offset_mc":
        command += ["--samples", "2"]  # the fewest that signoff takes
    subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=600)
    logs = sorted((tmp_path / "out" / "spec" / bench).glob("*/run.log"))
    assert logs, f"no run of {bench} was made"
    return logs[0].read_text()


def _values(log: str, name: str, count: int) -> list[str]:
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(values) == count, log[-2000:]
    return values


def _offsets(tmp_path: Path, bench: str, offset: float, swapped: bool = False) -> list[str]:
    return _values(_run_bench(tmp_path, bench, offset, swapped), r"vos_\w*mv", 6)


def _memory(tmp_path: Path, offset_mv: float, memory_mv: float,
            swapped: bool = False) -> tuple[list[float], list[float]]:
    log = _run_bench(tmp_path, "memory", offset_mv / 1000, swapped, memory=memory_mv / 1000)
    thresholds = [float(v) for v in _values(log, "vos_after_mv", 12)]
    differences = [float(v) for v in _values(log, "vmem_mv", 6)]
    return thresholds, differences


# OFFSET SEARCH (±200 MV)
@pytest.mark.parametrize("offset_mv", [3.0, -3.0, 195.0, -195.0])
def test_offset_finds_the_threshold(tmp_path, offset_mv):
    values = _offsets(tmp_path, "offset", offset_mv / 1000)
    for value in values:
        assert float(value) == pytest.approx(offset_mv, abs=0.05)


@pytest.mark.parametrize("offset_mv", [205.0, -205.0])
def test_offset_outside_the_window_is_nan(tmp_path, offset_mv):
    assert _offsets(tmp_path, "offset", offset_mv / 1000) == ["nan"] * 6


def test_offset_with_swapped_outputs_is_nan(tmp_path):
    assert _offsets(tmp_path, "offset", 0.003, swapped=True) == ["nan"] * 6


# MONTE CARLO SEARCH (±50 MV)
@pytest.mark.parametrize("offset_mv", [45.0, -45.0])
def test_offset_mc_finds_the_threshold(tmp_path, offset_mv):
    for value in _offsets(tmp_path, "offset_mc", offset_mv / 1000):
        assert float(value) == pytest.approx(offset_mv, abs=0.2)


@pytest.mark.parametrize("offset_mv, swapped", [(55.0, False), (-55.0, False), (3.0, True)])
def test_offset_mc_without_a_flip_in_the_window_is_nan(tmp_path, offset_mv, swapped):
    assert _offsets(tmp_path, "offset_mc", offset_mv / 1000, swapped) == ["nan"] * 6


# COMMON-MODE SEARCH (±200 MV AT 0.6 V, ±20 MV AT 0.5 AND 0.7 V)
@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_cm_finds_a_shift_of_either_sign(tmp_path, slope):
    shifts = [float(v) for v in _values(_run_bench(tmp_path, "cm", 0.003, slope=slope), "dvos_cm_mv", 12)]
    # 0.5 V then 0.7 V at each level
    for low, high in zip(shifts[0::2], shifts[1::2]):
        assert low == pytest.approx(-slope * 100, abs=0.2)
        assert high == pytest.approx(slope * 100, abs=0.2)


@pytest.mark.parametrize("slope, found", [(0.19, True), (-0.19, True), (0.21, False), (-0.21, False)])
def test_cm_narrow_window_edges(tmp_path, slope, found):
    shifts = _values(_run_bench(tmp_path, "cm", 0.0, slope=slope), "dvos_cm_mv", 12)
    if found:
        assert all(abs(abs(float(v)) - 19.0) < 0.2 for v in shifts), shifts
    else:
        assert shifts == ["nan"] * 12


@pytest.mark.parametrize("offset_mv, found", [(195.0, True), (-195.0, True), (205.0, False), (-205.0, False)])
def test_cm_wide_window_edges(tmp_path, offset_mv, found):
    shifts = _values(_run_bench(tmp_path, "cm", offset_mv / 1000, slope=0.02), "dvos_cm_mv", 12)
    if found:
        assert all(abs(abs(float(v)) - 2.0) < 0.2 for v in shifts), shifts
    else:
        assert shifts == ["nan"] * 12


def test_cm_with_swapped_outputs_is_nan(tmp_path):
    assert _values(_run_bench(tmp_path, "cm", 0.003, swapped=True, slope=0.05), "dvos_cm_mv", 12) == ["nan"] * 12


# DELAY (THRESHOLD SEARCH, THEN 1 MV EITHER SIDE)
@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_delay_finds_the_threshold_and_the_delay(tmp_path, offset_mv):
    log = _run_bench(tmp_path, "delay", offset_mv / 1000)
    thresholds = [float(v) for v in _values(log, "threshold_mv", 4)]
    assert thresholds == pytest.approx([75 + offset_mv, -75 + offset_mv, 375 + offset_mv, -375 + offset_mv], abs=0.05)
    # 25 kOhm into 20 fF: ln 2 x 0.5 ns
    for value in _values(log, "tdec_ns", 8):
        assert float(value) == pytest.approx(0.347, abs=0.02)


def test_delay_reports_the_dx_dy_common_mode(tmp_path):
    log = _run_bench(tmp_path, "delay", 0.003)
    for value in _values(log, "vcm_cut_v", 8):
        assert float(value) == pytest.approx(0.632, abs=0.002)
    for value in _values(log, "vcm_cut_fall_mv", 8):
        assert float(value) == pytest.approx(10.0, abs=0.2)


@pytest.mark.parametrize("offset_mv, found", [(195.0, True), (-195.0, True), (205.0, False), (-205.0, False)])
def test_delay_window_edges(tmp_path, offset_mv, found):
    values = _values(_run_bench(tmp_path, "delay", offset_mv / 1000), "tdec_ns", 8)
    if found:
        assert all(float(v) == pytest.approx(0.347, abs=0.02) for v in values), values
    else:
        assert values == ["nan"] * 8


def test_delay_with_swapped_outputs_is_nan(tmp_path):
    assert _values(_run_bench(tmp_path, "delay", 0.003, swapped=True), "tdec_ns", 8) == ["nan"] * 8


# KICKBACK (LARGER OF THE TWO HELD INPUTS)
@pytest.mark.parametrize("kicks", [(0.8e-6, 1.2e-6), (1.2e-6, 0.8e-6)])
def test_kickback_takes_the_larger_input(tmp_path, kicks):
    log = _run_bench(tmp_path, "kickback", 0.0, kicks=kicks)
    # two 0.5 ns pulses of 1.2 uA on 200 fF, from 6.3 and 7.0 ns: 3 mV each; the hold from the CLK rise
    # (6.525 ns) sees 0.275 ns of the first, and the late hold (6.825 ns) none of it
    for value in _values(log, "vkick_mv", 45):
        assert float(value) == pytest.approx(6.0, abs=0.1)
    for value in _values(log, "vkick_rise_mv", 45):
        assert float(value) == pytest.approx(4.65, abs=0.1)
    for value in _values(log, "vkick_late_mv", 45):
        assert float(value) == pytest.approx(3.0, abs=0.1)
    for value in _values(log, "vkick_diff_mv", 45):
        assert float(value) == pytest.approx(2.0, abs=0.1)


# MEMORY (SEARCH AFTER A FIRST CYCLE AT -0.6 V, THEN AT +0.6 V)
# 12 trials over 400 mV leave each threshold within 0.2 mV, and their difference within 0.4 mV
@pytest.mark.parametrize("memory_mv", [40.0, -40.0])
def test_memory_finds_a_shift_of_either_sign(tmp_path, memory_mv):
    thresholds, differences = _memory(tmp_path, 3.0, memory_mv)
    # after -0.6 V, then after +0.6 V at each level
    assert thresholds[0::2] == pytest.approx([3.0 + memory_mv] * 6, abs=0.2)
    assert thresholds[1::2] == pytest.approx([3.0 - memory_mv] * 6, abs=0.2)
    assert differences == pytest.approx([2 * memory_mv] * 6, abs=0.4)


# 100 mV of offset with 105 mV of memory leaves one history past the window
MEMORY_WINDOW_EDGES = [
    (0.0, 195.0, 195.0, -195.0),
    (0.0, -195.0, -195.0, 195.0),
    (0.0, 205.0, math.nan, math.nan),
    (0.0, -205.0, math.nan, math.nan),
    (100.0, 105.0, math.nan, -5.0),
    (-100.0, 105.0, 5.0, math.nan),
]


@pytest.mark.parametrize("offset_mv, memory_mv, after_negative, after_positive", MEMORY_WINDOW_EDGES)
def test_memory_window_edges(tmp_path, offset_mv, memory_mv, after_negative, after_positive):
    thresholds, differences = _memory(tmp_path, offset_mv, memory_mv)
    assert thresholds == pytest.approx([after_negative, after_positive] * 6, abs=0.2, nan_ok=True)
    assert differences == pytest.approx([after_negative - after_positive] * 6, abs=0.4, nan_ok=True)


def test_memory_with_swapped_outputs_is_nan(tmp_path):
    thresholds, differences = _memory(tmp_path, 3.0, 40.0, swapped=True)
    assert thresholds + differences == pytest.approx([math.nan] * 18, nan_ok=True)


def test_memory_reports_the_gs_level_and_what_sampling_leaves(tmp_path):
    log = _run_bench(tmp_path, "memory", 0.003, memory=0.04)
    for value in _values(log, "vgs_sample_v", 12):
        assert float(value) == pytest.approx(1.6, abs=0.001)
    # the low window edge, level - 200 mV, of which the plates carry 0.9
    shortfalls = [100 * (level - 0.2) for level in (0.075, 0.225, 0.375, -0.075, -0.225, -0.375) for _ in range(2)]
    assert [float(v) for v in _values(log, "vplate_err_mv", 12)] == pytest.approx(shortfalls, abs=0.01)
    assert [float(v) for v in _values(log, "vgate_mv", 12)] == pytest.approx([5.0] * 12, abs=0.01)


def test_memory_without_gs_prints_no_gs_figure(tmp_path):
    log = _run_bench(tmp_path, "memory", 0.003, memory=0.04, without=("BGS", "RGS"))
    assert re.findall(r"^vgs_sample_v = (.*)$", log, re.M) == [""] * 12
    thresholds = [float(v) for v in _values(log, "vos_after_mv", 12)]
    assert thresholds[0::2] == pytest.approx([43.0] * 6, abs=0.2)


# MEMORY WITH THE CLOCK RUNNING (20 CYCLES NEAR THE LEVEL, THEN FULL-SCALE AND TRIAL CYCLES ALTERNATING)
# The model's memory follows the input difference of the cycle before, so a trial that did not follow a full-scale cycle of the other sign would find another threshold.
CLOCKED = "bench_comparator_clocked.spice"


def _memory_clocked(tmp_path: Path, offset_mv: float, memory_mv: float, swapped: bool = False,
                    kicks: tuple[float, float] = (0.0, 0.0), without: tuple[str, ...] = ()) -> str:
    return _run_bench(tmp_path, "memory_clocked", offset_mv / 1000, swapped, kicks=kicks,
                      memory=memory_mv / 1000, without=without, model=CLOCKED)


@pytest.mark.parametrize("memory_mv", [40.0, -40.0])
def test_memory_clocked_finds_a_shift_of_either_sign(tmp_path, memory_mv):
    log = _memory_clocked(tmp_path, 3.0, memory_mv)
    thresholds = [float(v) for v in _values(log, "vos_after_mv", 12)]
    # after -0.6 V, then after +0.6 V at each level
    assert thresholds[0::2] == pytest.approx([3.0 + memory_mv] * 6, abs=0.2)
    assert thresholds[1::2] == pytest.approx([3.0 - memory_mv] * 6, abs=0.2)


@pytest.mark.parametrize("offset_mv, memory_mv, after_negative, after_positive", MEMORY_WINDOW_EDGES)
def test_memory_clocked_window_edges(tmp_path, offset_mv, memory_mv, after_negative, after_positive):
    log = _memory_clocked(tmp_path, offset_mv, memory_mv)
    thresholds = [float(v) for v in _values(log, "vos_after_mv", 12)]
    assert thresholds == pytest.approx([after_negative, after_positive] * 6, abs=0.2, nan_ok=True)


def test_memory_clocked_with_swapped_outputs_is_nan(tmp_path):
    log = _memory_clocked(tmp_path, 3.0, 40.0, swapped=True)
    assert [float(v) for v in _values(log, "vos_after_mv", 12)] == pytest.approx([math.nan] * 12, nan_ok=True)


def test_memory_clocked_reads_gr_and_the_gates_at_each_judged_rise(tmp_path):
    log = _memory_clocked(tmp_path, 3.0, 40.0)
    # trials decide in cycles 22, 24, ..., 44, whose CLK rises cross half supply at 2.525 + 4(k - 1) ns; GR is 0.7 V + 1 mV/ns
    rises = [0.7 + 1e-3 * (2.525 + 4 * (cycle - 1)) for cycle in range(22, 45, 2)]
    assert [float(v) for v in _values(log, "vgr_judged_v", 144)] == pytest.approx(rises * 12, abs=1e-4)
    assert [float(v) for v in _values(log, "vgate_mv", 144)] == pytest.approx([5.0] * 144, abs=0.01)


# 1 uA into a held 200 fF input moves it by 7.64 mV in the 1.528 ns from the CLK rise to the last change that the read at 4.4 ns after it sees
@pytest.mark.parametrize("kicks, shift_mv", [((1e-6, 0.0), -7.64), ((0.0, 1e-6), 7.64)])
def test_memory_clocked_holds_the_inputs_from_the_clk_rise(tmp_path, kicks, shift_mv):
    log = _memory_clocked(tmp_path, 3.0, 0.0, kicks=kicks)
    thresholds = [float(v) for v in _values(log, "vos_after_mv", 12)]
    assert thresholds == pytest.approx([3.0 + shift_mv] * 12, abs=0.3)


def test_memory_clocked_without_gr_prints_no_gr_figure(tmp_path):
    log = _memory_clocked(tmp_path, 3.0, 40.0, without=("BGR", "RGR"))
    assert re.findall(r"^vgr_judged_v = (.*)$", log, re.M) == [""] * 144
