"""Shared plumbing of the sign-off entry points."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path
from typing import Callable

import numpy as np

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SignoffError(RuntimeError):
    """Missing or unusable sign-off environment."""


def signoff_dir() -> Path:
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SignoffError("SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise SignoffError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def required_file(variable: str) -> Path:
    value = os.environ.get(variable)
    if not value:
        raise SignoffError(f"{variable} is not set")
    path = Path(value).resolve()
    if not path.is_file():
        raise SignoffError(f"{variable} {path} is not a file")
    return path


def format_figure(name: str, value: float | int) -> str:
    if not _NAME.fullmatch(name):
        raise ValueError(f"bad figure name {name!r}")
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"figure {name} is a flag, not a number")
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"figure {name} is not finite: {number}")
    return f"{name} = {number:.10g}"


def comment(text: str) -> str:
    # The sign-off parser takes every line holding '=' as a figure.
    return "# " + text.replace("=", ":")


def run(main: Callable[[list[str]], list[str]], program: str) -> int:
    """Run main and print its lines; on any failure print to stderr, return 1.

    main returns every output line, so a failure part way prints no figure.
    """
    try:
        lines = main(sys.argv[1:])
    except Exception as exc:  # noqa: BLE001 - every failure must exit non-zero
        message = f"{program}: {type(exc).__name__}: {exc}".replace("=", ":")
        print(message, file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    sys.stdout.flush()
    return 0
