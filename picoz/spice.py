"""Batch ngspice runs and their failure checks."""

from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

# ngspice often exits 0 after a failed analysis, so its log is scanned too.
FAILURE_MARKS = (
    "Error",
    "error:",
    "Timestep too small",
    "simulation(s) aborted",
    # Operating point reached only through the transient fallback
    "Transient op",
)

TIMEOUT_S = 1800.0


class SimulationError(RuntimeError):
    """ngspice failed or reported a failed analysis."""


def failure_lines(log: str) -> list[str]:
    return [line.strip() for line in log.splitlines() if any(mark in line for mark in FAILURE_MARKS)]


def include_line(path: Path) -> str:
    text = str(path)
    if '"' in text or "\n" in text:
        raise SimulationError(f"cannot include a path holding a quote or newline: {text!r}")
    return f'.include "{text}"'


def run_ngspice(deck: Path, log: Path, timeout: float = TIMEOUT_S) -> str:
    """Run ngspice -b on deck, keep its output in log, raise on any failure."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice not found on PATH")
    try:
        completed = subprocess.run(
            [executable, "-b", str(deck)],
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            timeout=timeout,
            check=False,
        )
    except subprocess.TimeoutExpired as exc:
        output = exc.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise SimulationError(f"{deck.name}: ngspice timed out after {timeout:g} s") from None
    log.write_text(completed.stdout)
    if completed.returncode != 0:
        raise SimulationError(
            f"{deck.name}: ngspice exited with {completed.returncode}, log in {log}"
        )
    failures = failure_lines(completed.stdout)
    if failures:
        raise SimulationError(f"{deck.name}: {failures[0]} (log in {log})")
    return completed.stdout
