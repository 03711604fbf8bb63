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


def test_netlist_column_from_values():
    rows = datasheet.read_table(case("table_two_rows.md"))
    sources = datasheet.read_values(case("values_two_rows.csv"))
    names = datasheet.row_names(case("values_two_rows.csv"))
    table = datasheet.source_column(rows, sources, names)
    assert table[1][-1] == "configured netlist"
    assert table[2][-1] == "schematic"


def test_garbled_table_fails():
    with pytest.raises(RecordError):
        datasheet.read_table(case("table_garbled.md"))


def test_missing_table_and_values_fail():
    with pytest.raises(RecordError):
        datasheet.read_table(case("no_such_table.md"))
    with pytest.raises(RecordError):
        datasheet.read_values(case("no_such_values.csv"))


def test_table_without_sndr_row_fails():
    rows = datasheet.read_table(case("table_two_rows.md"))
    with pytest.raises(RecordError):
        datasheet.worst_corner([rows[0], rows[2]])
