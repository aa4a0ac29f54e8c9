from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from niaset import kit
from niaset.layout.geometry import LayoutError

MAGIC = "magic"
TIMEOUT_S = 900


def magicrc(kit_name: str = kit.KIT) -> Path:
    path = kit.kit_root(kit_name) / "libs.tech" / "magic" / f"{kit_name}.magicrc"
    if not path.is_file():
        raise LayoutError(f"Magic setup {path} not found")
    return path


def tail(text: str, lines: int = 25) -> str:
    return "\n".join(text.rstrip().splitlines()[-lines:])


def run_magic(script: Path, cwd: Path, done_mark: str, kit_name: str = kit.KIT,
              timeout: float = TIMEOUT_S) -> str:
    """Run one script; its log is written beside it as NAME.log.

    The script must print ``done_mark`` as its last step. Magic keeps going
    after most Tcl errors and exits 0, so the log is searched as well.
    """
    binary = shutil.which(MAGIC)
    if binary is None:
        raise LayoutError("Magic is not installed (no 'magic' on PATH)")
    command = [binary, "-dnull", "-noconsole", "-rcfile", str(magicrc(kit_name)), script.name]
    log_path = script.with_suffix(".log")
    try:
        proc = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        out = (exc.stdout or b"")
        text = out.decode(errors="replace") if isinstance(out, bytes) else out
        log_path.write_text(text)
        raise LayoutError(f"Magic took longer than {timeout:.0f} s on {script}; log tail:\n{tail(text)}")
    log = proc.stdout + proc.stderr
    log_path.write_text(log)
    problems = [line for line in log.splitlines()
                if line.startswith("Error") or "invalid command name" in line
                or line.startswith("couldn't") or "while executing" in line]
    if proc.returncode != 0 or done_mark not in proc.stdout or problems:
        raise LayoutError(f"Magic failed on {script} (exit {proc.returncode}); log tail:\n{tail(log)}")
    return log
