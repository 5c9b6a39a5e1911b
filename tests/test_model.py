import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from picoz import model
from picoz.measure import MeasureError
from conftest import PORTS, stand_in_tree

ROOT = Path(__file__).resolve().parents[1]

needs_tools = pytest.mark.skipif(
    shutil.which("ngspice") is None or shutil.which("openvaf") is None,
    reason="ngspice or openvaf not on PATH",
)

# Stand-in macro with the model's own form: a temperature polynomial, supply and
# output slopes, leg weights, a bias current with its own slopes, tanh fades
# below 2.97 V and a drain diode, so the fit must return them.
TC1, TC2 = 2e-5, 6e-7
SUPPLY_SLOPE = 4e-3
OUTPUT_SLOPE = 2e-3
BIAS = 5e-6
BIAS_TC = -5e-4
BIAS_SUPPLY_SLOPE = 0.05
START_KNEE, START_WIDTH = 1.1, 0.15
BIAS_KNEE, BIAS_WIDTH = 0.9, 0.3
DIODE_CURRENT, DIODE_EMISSION = 1e-15, 1.5
# Slope word: x is the ZTC leg's units against word 18 over 68; the output at
# 27 C follows 1 + GAIN_X1 x + GAIN_X2 x^2, and tc1 moves by TC1_X1 x.
GAIN_X1, GAIN_X2 = 0.47, 0.05
TC1_X1 = 7.5e-4


def stand_in_body(bits=(1, 2, 4, 8, 16), unit=2e-6 / 68, slope_bits=(1, 2, 4, 8, 16, 32), bias_x=0.0):
    legs = " + ".join(
        f"{weight}*(v(trim_n{bit},vss) < 0.5*v(vdd,vss) ? 1 : 0)"
        for bit, weight in zip(range(5), bits)
    )
    units = " + ".join(
        f"{weight}*(v(slope_n{bit},vss) < 0.5*v(vdd,vss) ? 1 : 0)"
        for bit, weight in zip(range(6), slope_bits)
    )
    return "\n".join([
        f"bx x 0 v = ({units} - 18) / 68",
        "rx x 0 1e6",
        f"bout vdd iout i = {unit} * (56 + {legs})"
        f" * (1 + {GAIN_X1}*v(x) + {GAIN_X2}*v(x)*v(x))"
        f" * (1 + ({TC1} + {TC1_X1}*v(x))*(temper-27) + {TC2}*(temper-27)*(temper-27))"
        f" * (1 + {SUPPLY_SLOPE}*(v(vdd,vss)-3.3)) * (1 - {OUTPUT_SLOPE}*(v(iout,vss)-1.6))"
        f" * 0.5 * (1 + tanh((v(vdd,vss) - {START_KNEE}) / {START_WIDTH}))"
        " * (v(vdd,iout) > 0 ? tanh(v(vdd,iout) / 0.1) : 0)",
        f"bbias vdd vss i = {BIAS} * (1 + {bias_x}*v(x)) * (1 + {BIAS_TC}*(temper-27))"
        f" * (1 + {BIAS_SUPPLY_SLOPE}*(v(vdd,vss)-3.3))"
        f" * 0.5 * (1 + tanh((v(vdd,vss) - {BIAS_KNEE}) / {BIAS_WIDTH}))",
        "ddrain iout vdd drain",
        f".model drain d is={DIODE_CURRENT} n={DIODE_EMISSION}",
    ])


@pytest.fixture
def bench(tmp_path):
    """Stand-in design tree with the compiled model; returns the environment."""

    def make(body: str, compiled: bool = True) -> dict:
        environment = stand_in_tree(tmp_path, body, header=".temp -40")
        root = Path(environment["PICOZ_ROOT"])
        (root / "model").mkdir()
        shutil.copyfile(ROOT / model.MODEL_SOURCE, root / model.MODEL_SOURCE)
        if compiled:
            subprocess.run(["openvaf", str(root / model.MODEL_SOURCE), "-o", str(root / model.MODEL_BINARY)],
                           check=True, capture_output=True)
        return environment

    return make


def run_bench(entry, environment):
    variables = dict(environment)
    return entry("model", signoff_dir=variables.pop("SIGNOFF_DIR"), **variables)


def assert_failed(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "=" not in result.stdout


def card_values(directory: Path) -> dict[str, float]:
    line = (directory / model.CARD_FILE).read_text().splitlines()[1]
    return {key: float(value) for key, value in (word.split("=") for word in line.split()[3:])}


@needs_tools
def test_bench_fits_the_stand_in(entry, bench, figures):
    environment = bench(stand_in_body())
    result = run_bench(entry, environment)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"error_pct", "supply_error_pct", "slope_supply_error_pct", "low_supply_error_pct",
                           "reverse_error_pct", "prediction_error_pct", "slope_prediction_units"}
    # The model has the stand-in's form, so what is left is the 1 TOhm shunts and the 10 kOhm output resistor's step.
    assert values["error_pct"] < 0.01
    assert values["supply_error_pct"] < 0.01
    # The stand-in's bias does not move with the slope word, so the model's holds there too.
    assert values["slope_supply_error_pct"] < 0.01
    assert values["prediction_error_pct"] < 0.001
    assert values["slope_prediction_units"] < 1e-4
    # The fitted fades are renormalised to 0 at 0 V, and ngspice scales the diode with 1.11 eV, the model with 1.12.
    assert values["low_supply_error_pct"] < 2
    assert values["reverse_error_pct"] < 3
    card = card_values(environment["SIGNOFF_DIR"])
    assert card["tc1"] == pytest.approx(TC1, rel=1e-3)
    assert card["tc2"] == pytest.approx(TC2, rel=1e-3)
    assert abs(card["tc3"]) < 1e-11
    assert card["supply_slope"] == pytest.approx(SUPPLY_SLOPE, rel=1e-3)
    assert card["output_slope"] == pytest.approx(OUTPUT_SLOPE, rel=1e-3)
    # The 10 kOhm output resistor moves v(iout), and with the output slope the weights, by 1e-5.
    assert card["weight_bit4"] == pytest.approx(16 / 68, rel=1e-4)
    assert card["weight_base"] == pytest.approx(56 / 68, rel=1e-4)
    assert card["bias_current"] == pytest.approx(BIAS, rel=1e-3)
    assert card["bias_tc"] == pytest.approx(BIAS_TC, rel=1e-3)
    assert card["bias_supply_slope"] == pytest.approx(BIAS_SUPPLY_SLOPE, rel=1e-3)
    assert abs(card["bias_tc2"]) < 1e-10 and abs(card["bias_supply_tc"]) < 1e-8
    assert (card["start_knee"], card["start_width"]) == pytest.approx((START_KNEE, START_WIDTH), rel=0.02)
    assert (card["bias_knee"], card["bias_width"]) == pytest.approx((BIAS_KNEE, BIAS_WIDTH), rel=1e-3)
    assert card["diode_current"] == pytest.approx(DIODE_CURRENT, rel=0.05)
    assert card["diode_emission"] == pytest.approx(DIODE_EMISSION, rel=1e-2)
    assert [card[f"slope_weight{bit}"] for bit in range(6)] == pytest.approx([1, 2, 4, 8, 16, 32], abs=1e-4)
    assert card["gain_x1"] == pytest.approx(GAIN_X1, rel=1e-3)
    assert card["gain_x2"] == pytest.approx(GAIN_X2, rel=1e-2)
    assert card["tc1_x1"] == pytest.approx(TC1_X1, rel=1e-3)
    assert abs(card["tc2_x1"]) < 1e-9
    # 2.00 uA at code 12 needs no trim.
    assert "production code 12 (pins 10011)" in result.stdout
    # The two-temperature procedure centres the stand-in's bow two units down, where code 13 brings it back to 2 uA;
    # the comparison runs that word at that code, and words 0, 31, 32 and 63 at code 12.
    assert "slope word 16 (pins 101111)" in result.stdout
    assert "output code 13 (pins 10010)" in result.stdout
    for word, code in ((16, 13), (0, 12), (31, 12), (32, 12), (63, 12), (18, 31)):
        assert f"# code {code}, slope word {word}, supply 3.135 V, compliance 1.05 V: " in result.stdout
    assert list(Path(environment["SIGNOFF_DIR"]).glob("model_slope.*"))


@needs_tools
def test_bench_short_leg_moves_prediction(entry, bench, figures):
    result = run_bench(entry, bench(stand_in_body(bits=(1, 2, 4, 8, 14))))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # The model follows the short leg, the weight table does not.
    assert values["error_pct"] < 0.01
    assert values["prediction_error_pct"] == pytest.approx((72 / 70 - 1) * 100, rel=1e-3)


@needs_tools
def test_bench_swapped_slope_bits(entry, bench, figures):
    result = run_bench(entry, bench(stand_in_body(slope_bits=(2, 1, 4, 8, 16, 32))))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # The model follows the swapped bits; the design's table, counted from word 18 (17 units here), misses word 1 by
    # two units.
    assert values["error_pct"] < 0.01
    assert values["slope_prediction_units"] == pytest.approx(2.0, abs=1e-4)
    # at a word with bit 0 set and bit 1 clear, where the two errors add
    word = int(re.search(r"slope table against fitted slope weights: worst at word (\d+)", result.stdout)[1])
    assert word & 3 == 1


@needs_tools
def test_bench_supply_current_at_other_words(entry, bench, figures):
    # A bias current that follows the slope word, as the ZTC leg's does: the model's bias scale in x, fitted from
    # the slope word runs, follows it at every word.
    result = run_bench(entry, bench(stand_in_body(bias_x=0.5)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["error_pct"] < 0.01
    assert values["supply_error_pct"] < 0.01
    assert values["slope_supply_error_pct"] < 0.01


@needs_tools
def test_bench_model_without_slope_bit5(entry, bench, figures):
    # A compiled model that ignores slope bit 5 must differ from the stand-in at words 32 and 63.
    environment = bench(stand_in_body())
    source = Path(environment["PICOZ_ROOT"]) / model.MODEL_SOURCE
    text = source.read_text()
    assert text.count("slope_weight5 * leg_on(V(slope_n5, vss), threshold, pin_width)") == 1
    source.write_text(text.replace("slope_weight5 * leg_on(V(slope_n5, vss), threshold, pin_width)", "0.0"))
    subprocess.run(["openvaf", str(source), "-o", str(Path(environment["PICOZ_ROOT"]) / model.MODEL_BINARY)],
                   check=True, capture_output=True)
    result = run_bench(entry, environment)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # At word 32 the model's leg holds 50 units against 82: G(-18/68) against G(14/68), 20 % low at 27 C.
    assert values["error_pct"] > 15
    assert "worst output current difference at code 12, slope word 32" in result.stdout


@needs_tools
def test_bench_model_off_the_transistors(entry, bench, figures, tmp_path):
    # A compiled model that ignores bit 4 must differ from the stand-in when the code sets it.
    environment = bench(stand_in_body(unit=1.6e-6 / 68))
    source = Path(environment["PICOZ_ROOT"]) / model.MODEL_SOURCE
    source.write_text(source.read_text().replace(
        "weight_bit4 * leg_on(V(trim_n4, vss), threshold, pin_width)", "0.0"))
    subprocess.run(["openvaf", str(source), "-o", str(Path(environment["PICOZ_ROOT"]) / model.MODEL_BINARY)],
                   check=True, capture_output=True)
    result = run_bench(entry, environment)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 1.6 uA needs code 29; the comparison runs codes 29, 0, 15, 16 and 31, and at 16 the model lacks 16 of 72 units.
    assert "production code 29" in result.stdout
    assert values["error_pct"] == pytest.approx(16 / 72 * 100, rel=1e-3)
    assert "worst output current difference at code 16" in result.stdout


def test_bench_without_compiled_model(entry, bench):
    result = run_bench(entry, bench(stand_in_body(), compiled=False))
    assert_failed(result)
    assert "picoz.osdi is missing" in result.stderr


@needs_tools
def test_bench_dead_macro(entry, bench):
    result = run_bench(entry, bench("rleak vdd iout 1e12"))
    assert_failed(result)


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_needs_environment(entry, bench, variable):
    environment = bench(stand_in_body())
    environment.pop(variable)
    variables = dict(environment)
    result = entry("model", signoff_dir=variables.pop("SIGNOFF_DIR", None), **variables)
    assert_failed(result)
    assert variable in result.stderr


# Readers

def test_read_blocks_refuses_short_code_sweep(tmp_path):
    files = write_blocks(tmp_path)
    lines = files["codes"].read_text().splitlines()
    files["codes"].write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="31 rows"):
        model.read_blocks(files)


def test_read_blocks_refuses_garbled_line(tmp_path):
    files = write_blocks(tmp_path)
    path = files["temperature_3.3"]
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-06", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.read_blocks(files)


def test_read_blocks_refuses_missing_file(tmp_path):
    files = write_blocks(tmp_path)
    files["output"].unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model.read_blocks(files)


def test_read_blocks_bias(tmp_path):
    data = model.read_blocks(write_blocks(tmp_path))
    assert data.bias == pytest.approx(np.full(29, 5e-6), rel=1e-9)
    assert data.code_current[12] == pytest.approx(2e-6, rel=1e-9)
    assert data.low_bias[-1] == pytest.approx(5e-6, rel=1e-5)
    assert data.reverse_current[-1] > 100e-6


def test_fit_of_the_block_files(tmp_path):
    parameters = model.fit(model.read_blocks(write_blocks(tmp_path)))
    assert (parameters.start_knee, parameters.start_width) == pytest.approx((1.2, 0.1), rel=1e-3)
    assert (parameters.bias_knee, parameters.bias_width) == pytest.approx((1.0, 0.3), rel=1e-3)
    assert parameters.diode_current == pytest.approx(1e-14, rel=1e-3)
    assert parameters.diode_emission == pytest.approx(1.5, rel=1e-3)
    assert parameters.bias_supply_slope == 0.0


@pytest.mark.parametrize("name, lines, message", [
    ("low", slice(0, -1), "99 rows"),
    ("low", slice(None), "not a number"),
    ("reverse", slice(1, None), "compliance is not the sweep"),
])
def test_read_blocks_refuses_bad_low_and_reverse(tmp_path, name, lines, message):
    files = write_blocks(tmp_path)
    rows = files[name].read_text().splitlines()[lines]
    if message == "not a number":
        rows[5] = rows[5].replace("e-", "x-", 1)
    if message == "compliance is not the sweep":
        rows.append(rows[-1])
    files[name].write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match=message):
        model.read_blocks(files)


def test_fit_refuses_a_dead_supply_sweep(tmp_path):
    files = write_blocks(tmp_path)
    # a part that never starts: no point between 5 and 95 % of the top value
    files["low"].write_text("\n".join(f"{v:g} 2e-06 {v:g} -7e-06" for v in np.linspace(0.0, 2.97, 100)) + "\n")
    with pytest.raises(ValueError, match="fewer than two supplies"):
        model.fit(model.read_blocks(files))


def write_blocks(directory: Path) -> dict[str, Path]:
    """Block-run files as the deck writes them, for a flat 2 uA part with 5 uA bias."""
    files = {}
    temperatures = np.arange(-40.0, 101.0, 5.0)
    for index, supply in enumerate((2.97, 3.3, 3.63)):
        path = directory / f"block_temperature_{index}.txt"
        rows = [f"{t:g} 2e-06 {t:g} {-7e-6:g}" for t in temperatures]
        path.write_text("\n".join(rows) + "\n")
        files[f"temperature_{supply:g}"] = path
    files["codes"] = directory / "block_codes.txt"
    files["codes"].write_text("\n".join(f"{k} {2e-6 * (56 + k) / 68:.9g}" for k in range(32)) + "\n")
    files["output"] = directory / "block_output.txt"
    outputs = np.linspace(1.0, 2.2, 13)
    files["output"].write_text("\n".join(f"{v:g} 2e-06 {v:g} {v + 0.02:g}" for v in outputs) + "\n")
    # both currents rise as tanh steps, output at 1.2 V, bias at 1.0 V
    supplies = np.linspace(0.0, 2.97, 100)
    output = 2e-6 * 0.5 * (1 + np.tanh((supplies - 1.2) / 0.1))
    bias = 5e-6 * 0.5 * (1 + np.tanh((supplies - 1.0) / 0.3))
    files["low"] = directory / "block_low_supply.txt"
    files["low"].write_text("\n".join(f"{v:g} {i:.9g} {v:g} {-(i + b):.9g}"
                                       for v, i, b in zip(supplies, output, bias)) + "\n")
    # 1e-14 A junction with an emission of 1.5, the load node swept through 10 kOhm
    files["reverse"] = directory / "block_reverse.txt"
    rows = []
    for node in np.linspace(0.0, 2.2, 111):
        low, high = 0.0, node
        for _ in range(100):
            middle = (low + high) / 2
            current = 1e-14 * (np.exp(middle / (1.5 * 0.025864)) - 1)
            low, high = (middle, high) if (node - middle) / 1e4 > current else (low, middle)
        rows.append(f"{node:g} {-(node - middle) / 1e4:.9g} {node:g} {middle:.9g}")
    files["reverse"].write_text("\n".join(rows) + "\n")
    return files


def stand_in_current(unit, code, temperature, supply, compliance):
    delta = temperature - 27.0
    current = 2e-6
    for _ in range(50):
        v_iout = compliance + current * 10e3
        current = (unit * (56 + code) * (1 + TC1 * delta + TC2 * delta * delta)
                   * (1 + SUPPLY_SLOPE * (supply - 3.3)) * (1 - OUTPUT_SLOPE * (v_iout - 1.6)))
    return current


@needs_tools
def test_record_mode(entry, bench, figures):
    unit = 1.9e-6 / 68
    environment = bench(stand_in_body(unit=unit))
    variables = dict(environment)
    result = entry("model", "--record", signoff_dir=variables.pop("SIGNOFF_DIR"), **variables)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"trimmed_error_pct", "untrimmed_error_pct", "code"}
    measured = stand_in_current(unit, 12, 27.0, 3.3, 1.6)
    code = round(68 * 2e-6 / measured - 56)
    assert values["code"] == code == 16
    assert values["untrimmed_error_pct"] == pytest.approx((1 - measured / 2e-6) * 100, abs=1e-3)
    expected = max(
        abs(stand_in_current(unit, code, temperature, supply, compliance) / 2e-6 - 1) * 100
        for supply in (2.97, 3.3, 3.63) for compliance in (1.0, 2.2)
        for temperature in range(-40, 101, 5)
    )
    assert values["trimmed_error_pct"] == pytest.approx(expected, abs=0.01)
    # The record runs no transistor sweep at the production code, and no slope word run.
    assert not list(Path(environment["SIGNOFF_DIR"]).glob("compare_transistors*"))
    assert not list(Path(environment["SIGNOFF_DIR"]).glob("model_slope*"))
    assert "slope_n0 vdd vss picoz_fit" in (Path(environment["SIGNOFF_DIR"]) / "compare_model.cir").read_text()


def test_read_blocks_record_supply_points(tmp_path):
    files = write_blocks(tmp_path)
    for supply in (2.97, 3.63):
        files.pop(f"temperature_{supply:g}").unlink()
    files["supply"] = tmp_path / "block_supply.txt"
    files["supply"].write_text("2.97 1.99e-06 2.97 -6.9e-06\n3.3 2e-06 3.3 -7e-06\n3.63 2.01e-06 3.63 -7.11e-06\n")
    data = model.read_blocks(files)
    assert [row.size for row in data.supply_sweeps.values()] == [1, 1, 1]
    assert data.supply_sweeps[3.63][0] == pytest.approx(2.01e-6)
    assert data.bias_sweeps[3.63][0] == pytest.approx(5.1e-6)
    parameters = model.fit(data)
    assert parameters.bias_supply_slope == pytest.approx(((5.1 / 5 - 1) * 0.33 + (4.91 / 5 - 1) * -0.33) / (2 * 0.33**2),
                                                         rel=1e-6)
    files["supply"].write_text("2.97 1.99e-06 2.97 -6.9e-06\n3.63 2.01e-06 3.63 -7.11e-06\n")
    with pytest.raises(MeasureError, match="2 rows"):
        model.read_blocks(files)


# Slope word run and the procedure's conditions

def test_model_top_has_the_macro_ports():
    line = model.model_top(".model picoz_fit picoz_model")[0]
    assert line == "ndut " + PORTS + " picoz_fit"
    assert model.transistor_top() == "xdut " + PORTS + " picoz"


def test_slope_deck(tmp_path):
    deck, path = model.slope_deck([tmp_path / "a.spice"], tmp_path)
    lines = deck.splitlines()
    assert ".option klu" in lines
    assert [line for line in lines if line.startswith("alter vslope")] == [f"alter vslope dc = {w}" for w in range(64)]
    assert lines.count("dc temp -40 100 10") == 64
    assert lines.count(f"wrdata {path} i(vcomp) i(vsup)") == 64
    assert "set appendwrite" in lines
    assert ".param code=12 vout=1.6" in lines and "vsup vdd 0 3.3" in lines


def write_slope(path: Path, words=64, temperatures=np.arange(-40.0, 101.0, 10.0)):
    # output, then i(vsup): the output and a bias of 5 uA drawn from the supply
    def output(word, t):
        return 2e-6 * (50 + word) / 68 * (1 + 1e-5 * (t - 27))

    rows = [f"{t:g} {output(word, t):.9g} {t:g} {-(output(word, t) + 5e-6):.9g}"
            for word in range(words) for t in temperatures]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_slope(tmp_path):
    temperature, currents, biases = model.read_slope(write_slope(tmp_path / "slope.txt"))
    assert temperature.size == 15 and len(currents) == 64 and len(biases) == 64
    assert biases[40] == pytest.approx(np.full(15, 5e-6), rel=1e-6)
    assert currents[18][list(temperature).index(30.0)] == pytest.approx(2e-6 * (1 + 3e-5), rel=1e-8)
    assert currents[63][0] == pytest.approx(2e-6 * 113 / 68 * (1 - 67e-5), rel=1e-8)


@pytest.mark.parametrize("words, temperatures, message", [
    (63, np.arange(-40.0, 101.0, 10.0), "945 rows"),
    (64, np.arange(-40.0, 101.0, 5.0), "rows"),
    (64, np.arange(-30.0, 111.0, 10.0), "word 0: temperatures are not the sweep"),
])
def test_read_slope_refuses(tmp_path, words, temperatures, message):
    with pytest.raises(MeasureError, match=message):
        model.read_slope(write_slope(tmp_path / "slope.txt", words, temperatures))


def test_compared_settings():
    # The procedure's word at its code, then the extreme and middle words at code 12, each once.
    assert model.compared_settings(13, (16, 13)) == (
        (18, 13), (18, 0), (18, 15), (18, 16), (18, 31), (16, 13), (0, 12), (31, 12), (32, 12), (63, 12))
    assert model.compared_settings(13, (18, 15))[:5] == ((18, 13), (18, 0), (18, 15), (18, 16), (18, 31))
    assert len(model.compared_settings(13, (18, 15))) == 9
    assert model.compared_settings(12, (0, 12))[-5:] == ((18, 31), (0, 12), (31, 12), (32, 12), (63, 12))
    assert model.compared_settings(12)[-4:] == ((0, 12), (31, 12), (32, 12), (63, 12))


def test_compare_deck_steps_the_word(tmp_path):
    deck, files = model.compare_deck("t", [], ["xdut"], 13, tmp_path, "c", slope=(16, 13))
    assert (16, 13, 3.135, 1.05) in files.sweeps and (63, 12, 3.465, 2.15) in files.sweeps
    lines = deck.splitlines()
    assert lines.count("alter vslope dc = 16") == 4
    # The low-supply and reverse sweeps run at the nominal word again.
    assert lines[lines.index("alter vcode dc = 13", lines.index("alter vslope dc = 63")) - 1] == "alter vslope dc = 18"


def test_procedure_readings(tmp_path):
    data = model.read_blocks(write_blocks(tmp_path))
    current = np.array(data.current)
    current[list(data.temperature).index(90.0)] = 2.01e-6
    data = replace(data, current=current)
    assert model.procedure_readings(data) == pytest.approx((2e-6, 2.01e-6), rel=1e-9)
    with pytest.raises(MeasureError, match="no point at 92 C"):
        model.procedure_readings(data, 92.0)
