import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parent.parent
CASES = REPO_ROOT / "tests" / "cases"

# Import picoz from this tree also when pytest runs from another folder.
if str(REPO_ROOT) not in sys.path:
    sys.path.insert(0, str(REPO_ROOT))


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def stage(tmp_path):
    """Copy a case into a fresh sign-off folder under the name a bench writes."""

    def copy(case: str, name: str) -> Path:
        shutil.copyfile(CASES / case, tmp_path / name)
        return tmp_path

    return copy


PORTS = "iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss"


def stand_in_tree(tmp_path: Path, body: str, design: bool = True, header: str = ".temp 80") -> dict:
    """Design tree with a behavioural picoz, a header and a leaf netlist; returns a bench's environment."""
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "build").mkdir()
    if design:
        (root / "benches").mkdir()
        for name in ("drive.spice", "operating_point.spice", "code_hold.spice"):
            shutil.copyfile(REPO_ROOT / "benches" / name, root / "benches" / name)
        (root / "build" / "picoz.spice").write_text(f".subckt picoz {PORTS}\n{body}\n.ends\n")
    header_path = tmp_path / "header.spice"
    header_path.write_text(f"{header}\n.option seed=1\n.param vdd=3.3\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* leaf cells\n")
    work = tmp_path / "work"
    work.mkdir()
    return {
        "SIGNOFF_DIR": work,
        "SIGNOFF_HEADER": str(header_path),
        "SIGNOFF_NETLIST": str(netlist),
        "PICOZ_ROOT": str(root),
    }


@pytest.fixture
def entry():
    """Run python3 -m picoz.MODULE from the repository root."""

    def run(module: str, *arguments: str, signoff_dir: Path | None, **variables: str):
        environment = {
            key: value
            for key, value in os.environ.items()
            if key not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PICOZ_ROOT")
        }
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        environment.update(variables)
        return subprocess.run(
            [sys.executable, "-m", f"picoz.{module}", *arguments],
            cwd=REPO_ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=300,
        )

    return run


FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def parse_figures(stdout: str) -> dict[str, float]:
    """Figures from stdout; any other line holding '=' is a format fault."""
    values = {}
    for line in stdout.splitlines():
        if "=" not in line:
            continue
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"malformed figure line: {line!r}"
        assert match.group(1) not in values, f"figure printed twice: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture
def figures():
    return parse_figures
