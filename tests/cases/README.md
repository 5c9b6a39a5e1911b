# Test cases

Every `.txt` file here is written by `make_cases.py` in this folder (`python3 tests/cases/make_cases.py`), so change the script, not the files. They are small wrdata-style tables with known answers, and garbled variants that the readers must refuse.
