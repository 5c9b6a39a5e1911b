import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import record_trimmed  # noqa: E402
import record_two_temperature  # noqa: E402


def write_sample(folder: Path, corner: str, sample: int, text: str) -> None:
    path = folder / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def log(tc: float, error: float, word: int = 19, code: int = 13) -> str:
    return (f"tc_ppm = {tc}\nerror_pct = {error}\nword = {word}\ncode = {code}\n"
            f"untrimmed_error_pct = 2.1\n")


def test_summary_counts_each_limit(tmp_path):
    write_sample(tmp_path, "ss_cold", 1, log(51.0, 0.8, word=4, code=6))
    write_sample(tmp_path, "ss_cold", 2, log(30.0, 2.2, word=6, code=7))
    samples, failures = record_trimmed.read_corner(tmp_path, "ss_cold", 3, record_two_temperature.read_sample)
    assert len(samples) == 2 and len(failures) == 1
    row = record_two_temperature.summary_row("ss_cold", samples, 3)
    assert row == ("| ss_cold | 2 of 3 | 51.00 (sample 1) | 40.50 | 1 of 3 | 2.200 (sample 2) | 1.500 | 1 of 3 "
                   "| 4 to 6 | 6 to 7 |")


@pytest.mark.parametrize("text, message", [
    (log(30.0, 0.5, word=19) + "extra = 1\n", "expected"),
    ("tc_ppm = 30\nerror_pct = 0.5\nword = 19.5\ncode = 13\nuntrimmed_error_pct = 2\n", "not whole"),
    ("", "no figures"),
])
def test_refuses_garbled_sample(tmp_path, text, message):
    write_sample(tmp_path, "tt", 1, text)
    with pytest.raises(record_trimmed.RecordError, match=message):
        record_two_temperature.read_sample(tmp_path / "tt_sample_1" / "command.log", "tt", 1)


def test_table_lists_failures():
    text = record_two_temperature.table({"tt": []}, ["tt sample 1: no such file"], 1, "abc1234", "2026-01-01", "cmd")
    assert "| tt | 0 of 1 |" in text
    assert "- tt sample 1: no such file" in text
