import math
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


# SIMULATED COLUMN

def test_each_row_names_what_it_simulated():
    rows = datasheet.read_table(case("table_two_rows.md"))
    benches = {rows[1][0]: "sndr", rows[2][0]: "loop_dc"}
    table = datasheet.with_simulated(rows, benches)
    assert table[0][-1] == "Simulated"
    assert table[1][-1].startswith("model")
    assert table[2][-1] == "transistors, int1 extracted, other blocks schematic"


def test_row_in_no_configuration_fails():
    rows = datasheet.read_table(case("table_two_rows.md"))
    with pytest.raises(RecordError):
        datasheet.with_simulated(rows, {rows[1][0]: "sndr"})


def test_rows_of_the_configurations_all_have_a_description(monkeypatch):
    monkeypatch.chdir(os.path.dirname(os.path.dirname(CASES)))
    for config in ("signoff/mekrctune.toml", "signoff/int1.toml"):
        for bench in datasheet.spec_benches(config).values():
            assert bench in datasheet.SIMULATED


# INPUT NOISE

def synthetic_noise(white, flicker, per_decade=10):
    frequency = [20 * 10 ** (k / per_decade) for k in range(int(per_decade * math.log10(1e6 / 20)) + 1)]
    density = [math.sqrt(white ** 2 + flicker ** 2 / f) for f in frequency]
    return frequency, density


def test_noise_fit_recovers_white_and_flicker():
    frequency, density = synthetic_noise(170e-9, 17e-6)
    white, flicker, inband = datasheet.noise_fit(frequency, density)
    assert white == pytest.approx(170e-9, rel=1e-6)
    assert flicker == pytest.approx(17e-6, rel=1e-6)
    expected = math.sqrt(170e-9 ** 2 * (24e3 - 20) + 17e-6 ** 2 * math.log(24e3 / 20))
    assert inband == pytest.approx(expected, rel=2e-3)


def test_noise_fit_tells_white_from_flicker():
    frequency, density = synthetic_noise(340e-9, 8.5e-6)
    white, flicker, _ = datasheet.noise_fit(frequency, density)
    assert white == pytest.approx(340e-9, rel=1e-6)
    assert flicker == pytest.approx(8.5e-6, rel=1e-6)


def test_noise_record_that_stops_below_the_band_edge_fails():
    frequency, density = synthetic_noise(170e-9, 17e-6)
    short = [(f, d) for f, d in zip(frequency, density) if f < 20e3]
    with pytest.raises(RecordError):
        datasheet.noise_fit(*zip(*short))


def test_rising_noise_record_fails():
    frequency = [20 * 10 ** (k / 10) for k in range(48)]
    with pytest.raises(RecordError):
        datasheet.noise_fit(frequency, [1e-9 * f for f in frequency])


def test_garbled_noise_record_fails():
    with pytest.raises(RecordError):
        datasheet.read(case("int1_noise_garbled.txt"))
