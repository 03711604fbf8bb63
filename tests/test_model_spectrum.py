import numpy as np
import pytest

from model import spectrum

FS = 6.144e6
COUNT = 32768


def tone(amplitude, bin_):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_ * n / COUNT + 0.3)


def test_known_snr():
    # white noise of known power, counted in the band's bins outside DC and the tone's lobe
    rng = np.random.default_rng(5)
    bin_ = spectrum.coherent_bin(3e3, FS, COUNT)
    noise_rms = 1e-3
    record = tone(0.5, bin_) + rng.normal(0, noise_rms, COUNT)
    bins = int(24e3 * COUNT / FS) - spectrum.DC_BINS - (2 * spectrum.LOBE + 1)
    band_share = bins / (COUNT / 2)
    expected = 10 * np.log10(0.5 ** 2 / 2 / (noise_rms ** 2 * band_share))
    assert spectrum.sndr_db(record, FS, 24e3, bin_) == pytest.approx(expected, abs=0.5)


def test_doubled_bin_counts_as_distortion():
    bin_ = spectrum.coherent_bin(3e3, FS, COUNT)
    record = tone(0.5, bin_) + tone(0.5e-3, 2 * bin_)
    assert spectrum.sndr_db(record, FS, 24e3, bin_) == pytest.approx(60.0, abs=0.3)


def test_window_floor_below_120_db():
    bin_ = spectrum.coherent_bin(3e3, FS, COUNT)
    assert spectrum.sndr_db(tone(0.5, bin_) + 1e-9 * np.cos(np.arange(COUNT)), FS, 24e3, bin_) > 120


def test_short_or_broken_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(100), FS, 24e3, 11)
    record = tone(0.5, 17)
    record[5] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, FS, 24e3, 17)
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(0.5, 999), FS, 24e3, 999)
