import shutil
from pathlib import Path

import pytest

from picoz import trimmed
from picoz.spice import failure_lines
from conftest import PORTS, stand_in_tree

ROOT = Path(__file__).resolve().parents[1]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

# Stand-in macro: ideal trimmed output with temperature, supply and output
# conductance terms, so the figure can be checked against a closed form.
SCALE_TC = 50e-6
SCALE_SUPPLY = 0.01
SCALE_OUTPUT = 0.002


def stand_in_body(scale: float) -> str:
    legs = " + ".join(
        f"{weight}*(v(trim_n{bit},vss) < 0.5*v(vdd,vss) ? 1 : 0)"
        for bit, weight in zip(range(4, -1, -1), (16, 8, 4, 2, 1))
    )
    return (
        f"bout vdd iout i = {{{scale}*2e-6/68}} * (56 + {legs})"
        f" * (1 + {SCALE_TC}*(temper-27)) * (1 + {SCALE_SUPPLY}*(v(vdd,vss)-3.3))"
        f" * (1 + {SCALE_OUTPUT}*(v(vdd,iout)-1.7))"
    )


def stand_in_current(scale, code, temperature, supply, compliance):
    current = 2e-6
    for _ in range(50):
        v_iout = compliance + current * 10e3
        current = (
            scale * 2e-6 / 68 * (56 + code)
            * (1 + SCALE_TC * (temperature - 27))
            * (1 + SCALE_SUPPLY * (supply - 3.3))
            * (1 + SCALE_OUTPUT * (supply - v_iout - 1.7))
        )
    return current


def expected_bench(scale):
    measured = stand_in_current(scale, 12, 27.0, 3.3, 1.6)
    code = min(31, max(0, round(68 * 2e-6 / measured - 56)))
    errors = [
        (stand_in_current(scale, code, temperature, supply, compliance) / 2e-6 - 1) * 100
        for supply in (2.97, 3.3, 3.63)
        for compliance in (1.0, 2.2)
        for temperature in range(-40, 101, 10)
    ]
    return code, max(abs(error) for error in errors)


@pytest.fixture
def bench(tmp_path):
    """Stand-in design tree, header and leaf netlist; returns the environment."""

    def make(body: str, design: bool = True) -> dict:
        return stand_in_tree(tmp_path, body, design)

    return make


def run_bench(entry, environment):
    variables = dict(environment)
    return entry("trimmed", signoff_dir=variables.pop("SIGNOFF_DIR"), **variables)


def assert_failed(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "=" not in result.stdout


# Decks

def test_deck_bench_lines(tmp_path):
    includes = [Path("/a/header.spice"), Path("/a/netlist.spice"),
                Path("/r/build/picoz.spice"),
                Path("/r/benches/drive.spice"), Path("/r/benches/operating_point.spice")]
    deck = trimmed.measure_deck(includes, tmp_path / "out.txt").splitlines()
    assert deck[1:6] == [f'.include "{path}"' for path in includes]
    for line in [
        "vsup vdd 0 3.3",
        ".param code=12 vout=1.6",
        f"xdut {PORTS} picoz",
        "set num_threads=1",
        "dc temp 27 27 1",
        f"wrdata {tmp_path / 'out.txt'} i(vcomp)",
    ]:
        assert line in deck


def test_deck_sweeps(tmp_path):
    sweeps = [trimmed.Sweep(2.97, 1.0, tmp_path / "a.txt"), trimmed.Sweep(3.63, 2.2, tmp_path / "b.txt")]
    deck = trimmed.sweep_deck([Path("/h.spice")], 31, sweeps).splitlines()
    assert deck.count("set num_threads=1") == 1
    assert deck.count("dc temp -40 100 5") == 2
    assert "alter vsup dc = 3.63" in deck
    assert "alter vcomp dc = 2.2" in deck
    assert ".param code=31 vout=1" in deck


def test_deck_refuses_blank_in_output_path(tmp_path):
    with pytest.raises(Exception, match="blanks"):
        trimmed.measure_deck([Path("/h.spice")], tmp_path / "with blank" / "out.txt")


def test_failure_lines():
    log = "\n".join([
        "Note: No compatibility mode selected!",
        "Error: no such vector i(vcomp)",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
        "tran simulation(s) aborted",
        "Note: Transient op started",
        "parse error: bad token",
        "Warning: singular matrix:  check node x",
        "No. of Data Rows : 15",
    ])
    assert len(failure_lines(log)) == 5
    assert failure_lines("No. of Data Rows : 15\nNote: Simulation executed from .control section") == []


# Whole bench on a stand-in macro

@needs_ngspice
@pytest.mark.parametrize("scale", [0.98, 1.07, 0.80])
def test_bench_stand_in(entry, bench, figures, scale):
    result = run_bench(entry, bench(stand_in_body(scale)))
    assert result.returncode == 0, result.stderr
    code, error = expected_bench(scale)
    values = figures(result.stdout)
    assert set(values) == {"error_pct"}
    # The DC benches' 1 TOhm shunts move the figure by 2e-4 percentage points at most.
    assert values["error_pct"] == pytest.approx(error, abs=5e-4)
    assert f"trim code {code}," in result.stdout


@needs_ngspice
def test_bench_stand_in_code_13(entry, bench):
    result = run_bench(entry, bench(stand_in_body(0.98)))
    assert result.returncode == 0, result.stderr
    assert "trim code 13, pins trim_n4..trim_n0 10010" in result.stdout
    assert "over 174 points" in result.stdout


@needs_ngspice
def test_bench_clamped_code(entry, bench):
    # 1.5 uA at code 12 needs code 35, beyond the trim.
    result = run_bench(entry, bench(stand_in_body(0.75)))
    assert result.returncode == 0, result.stderr
    assert "trim code 31," in result.stdout
    assert "outside trim reach: code clamped at 31" in result.stdout


@needs_ngspice
def test_bench_dead_macro(entry, bench):
    result = run_bench(entry, bench("rleak vdd iout 1e12"))
    assert_failed(result)
    assert "TrimError" in result.stderr


@needs_ngspice
def test_bench_unknown_subcircuit(entry, bench):
    assert_failed(run_bench(entry, bench("xmissing vdd iout nosuchcell")))


@needs_ngspice
def test_bench_failed_operating_point(entry, bench):
    # A node with no DC solution: gmin and source stepping fail, and ngspice falls back to transient op.
    body = stand_in_body(1.0) + "\nbflip vss flip i = v(flip, vss) > 0.5 ? -1m : 1m\nrflip flip vss 1k\ncflip flip vss 1n"
    result = run_bench(entry, bench(body))
    assert_failed(result)
    assert "Transient op" in result.stderr


def test_bench_missing_design(entry, bench):
    result = run_bench(entry, bench(stand_in_body(1.0), design=False))
    assert_failed(result)
    assert "build/picoz.spice is missing" in result.stderr


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_missing_environment(entry, bench, variable):
    environment = bench(stand_in_body(1.0))
    environment.pop(variable)
    variables = dict(environment)
    result = entry("trimmed", signoff_dir=variables.pop("SIGNOFF_DIR", None), **variables)
    assert_failed(result)
    assert variable in result.stderr


def test_bench_header_not_a_file(entry, bench, tmp_path):
    environment = bench(stand_in_body(1.0))
    environment["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    assert_failed(run_bench(entry, environment))
