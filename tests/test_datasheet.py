import os

import pytest

from measure import datasheet
from measure.wrdata import RecordError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_table_rows_and_worst_sndr_corner():
    rows = datasheet.read_table(case("table_two_rows.md"))
    assert rows[0][0] == "Row" and len(rows) == 3
    assert datasheet.worst_corner(rows) == "slow"


def test_worst_corner_follows_the_where_cell():
    rows = datasheet.read_table(case("table_two_rows.md"))
    rows[1][4] = "fast"
    assert datasheet.worst_corner(rows) == "fast"


def test_garbled_table_fails():
    with pytest.raises(RecordError):
        datasheet.read_table(case("table_garbled.md"))


def test_missing_table_fails():
    with pytest.raises(RecordError):
        datasheet.read_table(case("no_such_table.md"))


def test_table_without_sndr_row_fails():
    rows = datasheet.read_table(case("table_two_rows.md"))
    with pytest.raises(RecordError):
        datasheet.worst_corner([rows[0], rows[2]])
