"""The loop and start-up benches' picoz_open against the netlisted top level."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instances(text, name):
    body = re.search(rf"(?ims)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert body, f"no .subckt {name}"
    found = {}
    for line in body[2].lower().split("\n"):
        words = line.split()
        if words and words[0].startswith("x"):
            found[tuple(words[1:])] = words[0]
    return body[1].lower().split(), found


def test_open_top_matches_picoz():
    top_file = ROOT / "build/picoz.spice"
    assert top_file.is_file(), "build/picoz.spice is missing: run make views"
    top_ports, top = instances(top_file.read_text(), "picoz")
    open_ports, opened = instances((ROOT / "benches/picoz_open.spice").read_text(), "picoz_open")

    assert open_ports == top_ports + ["pg_ota", "pg", "pg_startup"]
    joined = {tuple("pg" if word in ("pg_ota", "pg_startup") else word for word in key) for key in opened}
    assert joined == set(top)
