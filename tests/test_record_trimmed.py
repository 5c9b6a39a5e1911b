import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import record_trimmed  # noqa: E402


def write_sample(folder: Path, corner: str, sample: int, text: str) -> None:
    path = folder / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def log(trimmed: float, untrimmed: float, code: int) -> str:
    return (f"# fitted .model picoz_fit picoz_model current_nominal:2e-06\n"
            f"trimmed_error_pct = {trimmed}\nuntrimmed_error_pct = {untrimmed}\ncode = {code}\n")


def test_reads_a_sample(tmp_path):
    write_sample(tmp_path, "tt", 1, log(0.69, 2.1, 13))
    sample = record_trimmed.read_sample(tmp_path / "tt_sample_1" / "command.log", "tt", 1)
    assert (sample.trimmed_error_pct, sample.untrimmed_error_pct, sample.code) == (0.69, 2.1, 13)


@pytest.mark.parametrize("order", [(5.2, 1.0), (1.0, 5.2)])
def test_worst_and_yield_in_both_orders(tmp_path, order):
    for sample, trimmed in enumerate(order, start=1):
        write_sample(tmp_path, "ff_hot", sample, log(trimmed, 19.0 + sample, 28))
    samples, failures = record_trimmed.read_corner(tmp_path, "ff_hot", 2)
    assert failures == []
    row = record_trimmed.summary_row("ff_hot", samples, 2)
    worst_sample = order.index(5.2) + 1
    assert f"| 5.200 (sample {worst_sample}) |" in row
    assert "| 1 of 2 (50.0 %) |" in row
    assert row.endswith("| 21.00 |")


@pytest.mark.parametrize("text, message", [
    ("trimmed_error_pct = 0.5\nuntrimmed_error_pct = 2\n", "expected"),
    ("trimmed_error_pct = 0.5\nuntrimmed_error_pct = 2\ncode = 13\nextra = 1\n", "expected"),
    ("trimmed_error_pct = 0.5x\nuntrimmed_error_pct = 2\ncode = 13\n", "not a number"),
    ("picoz.model: SimulationError: model_blocks.cir: Timestep too small\n", "not a figure line"),
    ("trimmed_error_pct = 0.5\nuntrimmed_error_pct = 2\ncode = 13.5\n", "not whole"),
    ("", "no figures"),
])
def test_refuses_garbled_sample(tmp_path, text, message):
    write_sample(tmp_path, "tt", 1, text)
    with pytest.raises(record_trimmed.RecordError, match=message):
        record_trimmed.read_sample(tmp_path / "tt_sample_1" / "command.log", "tt", 1)


def test_missing_sample_is_a_failure(tmp_path):
    write_sample(tmp_path, "tt", 1, log(0.5, 2.0, 13))
    samples, failures = record_trimmed.read_corner(tmp_path, "tt", 2)
    assert len(samples) == 1
    assert failures and "tt sample 2" in failures[0]
    row = record_trimmed.summary_row("tt", samples, 2)
    # A failed sample counts outside ±5 %.
    assert "| 1 of 2 (50.0 %) |" in row


def test_table_lists_failures(tmp_path):
    text = record_trimmed.table({"tt": []}, ["tt sample 1: no such file"], 1, "abc1234", "2026-01-01", "cmd")
    assert "| tt | 0 of 1 |" in text
    assert "- tt sample 1: no such file" in text
    assert "Model figures." in text
