"""picoz_open, written by benches/open_top.py, against the netlisted top level."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from open_top import open_top  # noqa: E402


def instances(text, name):
    body = re.search(rf"(?ims)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert body, f"no .subckt {name}"
    found = {}
    for line in body[2].lower().split("\n"):
        words = line.split()
        if words and words[0].startswith("x"):
            found[tuple(words[1:])] = words[0]
    return body[1].lower().split(), found


def top_text():
    top_file = ROOT / "build/picoz.spice"
    assert top_file.is_file(), "build/picoz.spice is missing: run make views"
    return top_file.read_text()


def test_open_top_matches_picoz():
    top_ports, top = instances(top_text(), "picoz")
    open_ports, opened = instances(open_top(top_text()), "picoz_open")

    assert open_ports == top_ports + ["pg_ota", "pg", "pg_startup"]
    joined = {tuple("pg" if word in ("pg_ota", "pg_startup") else word for word in key) for key in opened}
    assert joined == set(top)
    ota = [key for key in opened if key[-1] == "picoz_ota"]
    assert ota and "pg_ota" in ota[0] and "pg" not in ota[0]


def test_open_top_without_ota_fails():
    text = "\n".join(line for line in top_text().splitlines() if not line.lower().rstrip().endswith("picoz_ota"))
    with pytest.raises(SystemExit, match="picoz_ota"):
        open_top(text)


def test_open_top_without_picoz_fails():
    with pytest.raises(SystemExit, match="no .subckt picoz"):
        open_top(top_text().replace(".subckt picoz ", ".subckt nopicoz "))
