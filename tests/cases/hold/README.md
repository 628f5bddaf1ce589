# Hold cases

`small.lib` is a hand-written Liberty with one cell, `flop`, for the reader in `tests/test_hold.py`. Its D pin has a hold_rising group ahead of a setup_rising group, and every entry of the four tables differs, so a reader that takes the wrong group, table, row or column reads a wrong number. Entry [1][1] is 0.121 ns in the hold rise_constraint and -0.212 ns in the hold fall_constraint. The template writes its index without spaces, so that the test's garbled index only changes the table. The garbled variants are made by the test from this file.
