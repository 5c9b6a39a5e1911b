# Test cases

Every `.txt` file here is written by `make_cases.py` in this folder (`python3 tests/cases/make_cases.py`), so change the script, not the files. They are small wrdata-style tables with known answers, and garbled variants that the readers must refuse. The `crossings_*.txt` files are `signoff sim` outputs of one crossing case each, as the crossings table reads them, with faulty variants. The `records_*.txt` files are the records' `signoff sim` outputs, post logs and run decks, and the `plots_*.txt` files the trimmed and two-temperature benches' sweep decks, loop data and start-up post files that the plots read.
