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

def synthetic_noise(white, flicker, rise=1e7, per_decade=10):
    """Density of white + flicker/f, rising again as f/rise above the floor."""
    def density(f):
        return math.sqrt(white ** 2 * (1 + (f / rise) ** 2) + flicker ** 2 / f)
    frequency = [20 * 10 ** (k / per_decade) for k in range(int(per_decade * math.log10(2e6 / 20)) + 1)]
    return frequency, [density(f) for f in frequency], density


def corner_of(density, floor):
    low, high = 20.0, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if density(middle) ** 2 > 2 * floor ** 2 else (low, middle)
    return low


@pytest.mark.parametrize("white, flicker", [(170e-9, 17e-6), (340e-9, 8.5e-6)])
def test_noise_fit_reads_floor_corner_and_inband_rms(white, flicker):
    frequency, density, law = synthetic_noise(white, flicker)
    floor, corner, inband, flicker_rms = datasheet.noise_fit(frequency, density)
    assert floor == min(density)
    assert floor == pytest.approx(white, rel=0.02)
    assert corner == pytest.approx(corner_of(law, floor), rel=0.01)
    white_power = white ** 2 * (24e3 - 20)
    flicker_power = flicker ** 2 * math.log(24e3 / 20)
    assert inband == pytest.approx(math.sqrt(white_power + flicker_power), rel=2e-3)
    assert flicker_rms == pytest.approx(math.sqrt(white_power + flicker_power - floor ** 2 * (24e3 - 20)),
                                        rel=2e-3)


def test_noise_record_that_stops_below_the_band_edge_fails():
    frequency, density, _ = synthetic_noise(170e-9, 17e-6)
    short = [(f, d) for f, d in zip(frequency, density) if f < 20e3]
    with pytest.raises(RecordError):
        datasheet.noise_fit(*zip(*short))


def test_noise_record_without_a_floor_above_the_band_fails():
    frequency, density, _ = synthetic_noise(170e-9, 17e-6, rise=5e3)
    with pytest.raises(RecordError):
        datasheet.noise_fit(frequency, density)


def test_rising_noise_record_fails():
    frequency = [20 * 10 ** (k / 10) for k in range(48)]
    with pytest.raises(RecordError):
        datasheet.noise_fit(frequency, [1e-9 * f for f in frequency])


def test_garbled_noise_record_fails():
    with pytest.raises(RecordError):
        datasheet.read(case("int1_noise_garbled.txt"))
