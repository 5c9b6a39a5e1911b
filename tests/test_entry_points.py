import pytest

TEMPCO_FAULTS = [
    "empty.txt",
    "blank.txt",
    "tempco_short.txt",
    "tempco_nan.txt",
    "tempco_wide.txt",
    "tempco_token.txt",
    "tempco_unsorted.txt",
    "trim_linear.txt",
]

STARTUP_FAULTS = [
    "empty.txt",
    "startup_dead.txt",
    "startup_scales.txt",
    "startup_narrow.txt",
    "tempco_linear.txt",
]

TRIM_FAULTS = [
    "empty.txt",
    "trim_short.txt",
    "trim_codes.txt",
    "trim_nan.txt",
    "trim_negative.txt",
    "tempco_linear.txt",
    "startup_overshoot.txt",
]


def assert_failed(result):
    assert result.returncode != 0
    assert result.stderr.strip(), "a failure must say why on stderr"
    assert "=" not in result.stdout


# Temperature coefficient

def test_tempco_linear(entry, stage, figures):
    result = entry("tempco_post", signoff_dir=stage("tempco_linear.txt", "tempco.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"tc_ppm", "below_150"}
    assert values["tc_ppm"] == pytest.approx(100 / (1 + 100e-6 * 3), rel=1e-6)
    assert values["below_150"] == 1


def test_tempco_parabola_above_limit(entry, stage, figures):
    result = entry("tempco_post", signoff_dir=stage("tempco_parabola.txt", "tempco.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tc_ppm"] == pytest.approx(0.49 / (1.175 * 140) * 1e6, rel=1e-6)
    assert values["below_150"] == 0


@pytest.mark.parametrize("case", TEMPCO_FAULTS)
def test_tempco_rejects(entry, stage, case):
    assert_failed(entry("tempco_post", signoff_dir=stage(case, "tempco.txt")))


def test_tempco_missing_file(entry, tmp_path):
    assert_failed(entry("tempco_post", signoff_dir=tmp_path))


def test_tempco_without_signoff_dir(entry):
    result = entry("tempco_post", signoff_dir=None)
    assert_failed(result)
    assert "SIGNOFF_DIR" in result.stderr


def test_tempco_signoff_dir_not_a_folder(entry, tmp_path):
    assert_failed(entry("tempco_post", signoff_dir=tmp_path / "absent"))


# Start-up

def test_startup_overshoot(entry, stage, figures):
    result = entry("startup_post", "--ramp-end", "10e-6",
                   signoff_dir=stage("startup_overshoot.txt", "startup.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"settle_us", "peak_ua", "startup_na"}
    assert values["settle_us"] == pytest.approx(22.0, abs=0.01)
    assert values["peak_ua"] == pytest.approx(2.1, rel=1e-6)
    assert values["startup_na"] == pytest.approx(0.8, rel=1e-6)


def test_startup_settled(entry, stage, figures):
    result = entry("startup_post", "--ramp-end", "10e-6",
                   signoff_dir=stage("startup_settled.txt", "startup.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_us"] == 0.0
    assert values["startup_na"] == pytest.approx(1e-3, rel=1e-6)


def test_startup_later_ramp_end(entry, stage, figures):
    result = entry("startup_post", "--ramp-end", "20e-6",
                   signoff_dir=stage("startup_overshoot.txt", "startup.txt"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_us"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("case", STARTUP_FAULTS)
def test_startup_rejects(entry, stage, case):
    result = entry("startup_post", "--ramp-end", "10e-6", signoff_dir=stage(case, "startup.txt"))
    assert_failed(result)


@pytest.mark.parametrize("arguments", [(), ("--ramp-end",), ("--ramp-end", "soon"),
                                       ("--ramp-end", "nan"), ("--ramp-end", "200e-6")])
def test_startup_rejects_ramp_end(entry, stage, arguments):
    result = entry("startup_post", *arguments,
                   signoff_dir=stage("startup_overshoot.txt", "startup.txt"))
    assert_failed(result)


def test_startup_missing_file(entry, tmp_path):
    assert_failed(entry("startup_post", "--ramp-end", "10e-6", signoff_dir=tmp_path))


def test_startup_without_signoff_dir(entry):
    assert_failed(entry("startup_post", "--ramp-end", "10e-6", signoff_dir=None))


# Trim bench

def test_trim_linear(entry, stage, figures):
    result = entry("trim_post", signoff_dir=stage("trim_linear.txt", "trim.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {
        "untrimmed_error_pct", "reach_low_pct", "reach_high_pct", "step_max_pct", "iout_ua",
    }
    assert values["reach_low_pct"] == pytest.approx((1 - 68 / 87) * 100, rel=1e-6)
    assert values["reach_high_pct"] == pytest.approx((68 / 56 - 1) * 100, rel=1e-6)
    assert values["step_max_pct"] == pytest.approx(100 / 56, rel=1e-6)
    assert values["untrimmed_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["iout_ua"] == pytest.approx(2.0, rel=1e-6)
    assert "non-monotonic" not in result.stdout


def test_trim_nonmonotonic_reported(entry, stage, figures):
    result = entry("trim_post", signoff_dir=stage("trim_nonmonotonic.txt", "trim.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["step_max_pct"] == pytest.approx(1.5 / 71 * 100, rel=1e-6)
    assert "non-monotonic" in result.stdout


@pytest.mark.parametrize("case", TRIM_FAULTS)
def test_trim_rejects(entry, stage, case):
    assert_failed(entry("trim_post", signoff_dir=stage(case, "trim.txt")))


def test_trim_missing_file(entry, tmp_path):
    assert_failed(entry("trim_post", signoff_dir=tmp_path))


def test_trim_without_signoff_dir(entry):
    assert_failed(entry("trim_post", signoff_dir=None))


@pytest.mark.parametrize("module", ["tempco_post", "trim_post"])
def test_rejects_stray_arguments(entry, stage, module):
    directory = stage("tempco_linear.txt", "tempco.txt")
    stage("trim_linear.txt", "trim.txt")
    assert_failed(entry(module, "--extra", signoff_dir=directory))
