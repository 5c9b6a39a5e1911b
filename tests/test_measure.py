import numpy as np
import pytest

from picoz.measure import (
    MeasureError,
    peak_after,
    read_wrdata,
    settle_time_us,
    split_pairs,
    tc_box_ppm,
    worst_case,
)

TEMPS = np.arange(-40.0, 100.0 + 2.5, 5.0)


# wrdata reader

def test_reader_reads_pairs(cases):
    table = read_wrdata(cases / "startup_overshoot.txt", columns=4, min_rows=151)
    assert table.shape == (151, 4)
    time, (current, injector) = split_pairs(table)
    assert time[-1] == pytest.approx(150e-6)
    assert current[10] == pytest.approx(2.1e-6)
    assert injector[-1] == pytest.approx(-0.8e-9, rel=1e-6)


def test_reader_skips_blank_lines(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("\n 1.0 2.0 \n\n 3.0 4.0\n")
    assert read_wrdata(path, columns=2, min_rows=2).tolist() == [[1.0, 2.0], [3.0, 4.0]]


@pytest.mark.parametrize(
    "case, columns, message",
    [
        ("empty.txt", 2, "no data"),
        ("blank.txt", 2, "no data"),
        ("tempco_nan.txt", 2, "not a number"),
        ("tempco_wide.txt", 2, "3 columns"),
        ("tempco_token.txt", 2, "not a number"),
        ("trim_nan.txt", 2, "not a number"),
        ("startup_narrow.txt", 4, "2 columns"),
        ("startup_overshoot.txt", 2, "4 columns"),
    ],
)
def test_reader_rejects_garbled(cases, case, columns, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / case, columns=columns)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", columns=2)


def test_reader_rejects_folder(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path, columns=2)


def test_reader_rejects_binary(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\x00\xff\xfe 1.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, columns=2)


@pytest.mark.parametrize(
    "token", ["nan", "-nan", "NaN", "inf", "-inf", "1_0", "0x10", "1e999", "1.0.0", "--1", "1e", ""]
)
def test_reader_rejects_bad_token(tmp_path, token):
    path = tmp_path / "table.txt"
    path.write_text(f" 1.0 2.0\n 2.0 {token}\n" if token else " 1.0 2.0\n 2.0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, columns=2)


def test_reader_row_count(cases):
    with pytest.raises(MeasureError, match="at least 29"):
        read_wrdata(cases / "tempco_short.txt", columns=2, min_rows=29)
    with pytest.raises(MeasureError, match="at most 28"):
        read_wrdata(cases / "tempco_linear.txt", columns=2, max_rows=28)


def test_split_pairs_rejects_differing_scales(cases):
    table = read_wrdata(cases / "startup_scales.txt", columns=4)
    with pytest.raises(MeasureError, match="scale"):
        split_pairs(table)


# Box-method temperature coefficient

def test_tc_linear_100ppm():
    current = 2e-6 * (1 + 100e-6 * (TEMPS - 27))
    assert tc_box_ppm(TEMPS, current) == pytest.approx(100.0, rel=0.01)


def test_tc_falling_line_is_positive():
    current = 2e-6 * (1 - 100e-6 * (TEMPS - 27))
    assert tc_box_ppm(TEMPS, current) == pytest.approx(100.0, rel=0.01)


def test_tc_uses_mean_of_samples():
    # Mean of (T - 30)^2 over the sweep is 1750, span of the box 0.49 at a = 1e-4.
    current = 2e-6 * (1 + 1e-4 * (TEMPS - 30) ** 2)
    assert tc_box_ppm(TEMPS, current) == pytest.approx(0.49 / (1.175 * 140) * 1e6, rel=1e-9)
    # Midpoint of max and min as reference would give 2811 ppm/C.
    assert tc_box_ppm(TEMPS, current) == pytest.approx(2978.72, abs=0.01)


def test_tc_flat_is_zero():
    assert tc_box_ppm([-40, 100], [2e-6, 2e-6]) == 0.0


@pytest.mark.parametrize(
    "temperatures, currents",
    [
        ([27.0], [2e-6]),
        ([], []),
        ([100.0, -40.0], [2e-6, 2.1e-6]),
        ([-40.0, 27.0, 27.0, 100.0], [2e-6] * 4),
        ([-40.0, 100.0], [2e-6, 0.0]),
        ([-40.0, 100.0], [2e-6, -2e-6]),
        ([-40.0, 100.0], [2e-6, float("nan")]),
        ([-40.0, float("nan")], [2e-6, 2e-6]),
        ([-40.0, 100.0], [2e-6]),
    ],
)
def test_tc_rejects(temperatures, currents):
    with pytest.raises(MeasureError):
        tc_box_ppm(temperatures, currents)


# Start-up settle time

def test_settle_before_ramp_end_is_zero(cases):
    time, (current, _) = split_pairs(read_wrdata(cases / "startup_settled.txt", columns=4))
    assert settle_time_us(time, current, 10e-6) == 0.0


def test_settle_after_ramp_end(cases):
    # Overshoot leaves the 1 % band at 32 us; the ramp ends at 10 us.
    time, (current, _) = split_pairs(read_wrdata(cases / "startup_overshoot.txt", columns=4))
    assert settle_time_us(time, current, 10e-6) == pytest.approx(22.0, abs=0.01)


def test_settle_interpolates_band_exit():
    time = np.array([0.0, 10e-6, 20e-6, 30e-6, 150e-6])
    current = np.array([0.0, 1.9e-6, 1.96e-6, 2.0e-6, 2.0e-6])
    # Lower edge 1.98 uA crossed halfway between 20 and 30 us.
    assert settle_time_us(time, current, 10e-6) == pytest.approx(15.0, rel=1e-9)


def test_settle_exit_before_ramp_end_is_zero():
    time = np.array([0.0, 5e-6, 10e-6, 150e-6])
    current = np.array([0.0, 2.0e-6, 2.001e-6, 2.0e-6])
    assert settle_time_us(time, current, 10e-6) == 0.0


def test_settle_late_start_is_large():
    time = np.linspace(0.0, 150e-6, 151)
    current = np.where(time < 140e-6, 1e-9, 2e-6)
    assert settle_time_us(time, current, 10e-6) > 129.0


def test_settle_band_argument():
    time = np.array([0.0, 10e-6, 20e-6, 150e-6])
    current = np.array([0.0, 2.0e-6, 2.03e-6, 2.0e-6])
    assert settle_time_us(time, current, 10e-6, band=0.05) == 0.0
    assert settle_time_us(time, current, 10e-6, band=0.01) > 10.0


def test_settle_dead_start_raises(cases):
    time, (current, _) = split_pairs(read_wrdata(cases / "startup_dead.txt", columns=4))
    with pytest.raises(MeasureError, match="floor"):
        settle_time_us(time, current, 10e-6)


def test_settle_negative_final_raises():
    with pytest.raises(MeasureError, match="floor"):
        settle_time_us([0.0, 10e-6, 150e-6], [0.0, -2e-6, -2e-6], 10e-6)


def test_settle_floor_argument():
    time = [0.0, 10e-6, 150e-6]
    current = [0.0, 50e-9, 50e-9]
    with pytest.raises(MeasureError):
        settle_time_us(time, current, 10e-6)
    assert settle_time_us(time, current, 10e-6, floor=10e-9) == 0.0


@pytest.mark.parametrize(
    "time, current, ramp_end",
    [
        ([0.0, 150e-6], [2e-6, 2e-6], 200e-6),
        ([0.0, 150e-6], [2e-6, 2e-6], 150e-6),
        ([0.0, 150e-6], [2e-6, 2e-6], -1e-6),
        ([0.0, 150e-6], [2e-6, 2e-6], float("nan")),
        ([0.0, 20e-6, 10e-6, 150e-6], [2e-6] * 4, 5e-6),
        ([0.0, 150e-6], [2e-6], 10e-6),
        ([0.0], [2e-6], 0.0),
        ([0.0, 150e-6], [2e-6, float("nan")], 10e-6),
    ],
)
def test_settle_rejects(time, current, ramp_end):
    with pytest.raises(MeasureError):
        settle_time_us(time, current, ramp_end)


# Peak after the ramp

def test_peak_after_ramp_ignores_earlier_peak():
    time = [0.0, 5e-6, 10e-6, 20e-6, 150e-6]
    current = [0.0, 8e-6, 3e-6, 4.5e-6, 2e-6]
    assert peak_after(time, current, 10e-6) == pytest.approx(4.5e-6)


def test_peak_after_ramp_later_peak_larger():
    time = [0.0, 5e-6, 10e-6, 20e-6, 150e-6]
    current = [0.0, 4.5e-6, 3e-6, 8e-6, 2e-6]
    assert peak_after(time, current, 10e-6) == pytest.approx(8e-6)


def test_peak_after_includes_start_sample():
    assert peak_after([0.0, 10e-6, 20e-6], [1.0, 5.0, 2.0], 10e-6) == 5.0


@pytest.mark.parametrize(
    "time, current, start",
    [
        ([0.0, 1.0], [1.0], 0.5),
        ([0.0, 1.0], [1.0, float("nan")], 0.5),
        ([1.0, 0.0], [1.0, 2.0], 0.5),
        ([0.0, 1.0], [1.0, 2.0], 2.0),
        ([], [], 0.0),
    ],
)
def test_peak_after_rejects(time, current, start):
    with pytest.raises(MeasureError):
        peak_after(time, current, start)


# Worst-case pick

def test_worst_largest_first():
    assert worst_case([3.0, -1.0, 2.0]) == (3.0, 0)


def test_worst_largest_last():
    assert worst_case([0.5, -1.0, 2.0, 4.5]) == (4.5, 3)


def test_worst_negative_largest():
    assert worst_case([1.0, -4.0, 3.5]) == (-4.0, 1)
    assert worst_case([-0.5, 0.25, -0.75]) == (-0.75, 2)


def test_worst_rejects():
    with pytest.raises(MeasureError):
        worst_case([])
    with pytest.raises(MeasureError):
        worst_case([1.0, float("nan")])
