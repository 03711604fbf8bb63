import numpy as np

BETA = 16.0         # Kaiser window: leakage far below -120 dB outside the main lobe
LOBE = 8            # bins either side of the tone taken as signal
DC_BINS = 8


def sndr_db(samples, fs, band, tone_bin):
    """Signal over everything else in (DC_BINS, band], the tone at a coherent bin."""
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1 or len(data) < 1024:
        raise ValueError("record too short")
    if not np.all(np.isfinite(data)):
        raise ValueError("record holds a value that is not a number")
    count = len(data)
    spectrum = np.abs(np.fft.rfft((data - data.mean()) * np.kaiser(count, BETA))) ** 2
    last = int(band * count / fs)
    if not DC_BINS + LOBE < tone_bin < last - LOBE:
        raise ValueError(f"tone bin {tone_bin} is not inside the band")
    signal = spectrum[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    rest = spectrum[DC_BINS + 1:last + 1].sum() - signal
    if rest <= 0.0:
        raise ValueError("no noise in the band")
    return 10.0 * np.log10(signal / rest)


def power_dbfs(samples, fs):
    """Frequencies and Kaiser-windowed power of a +-1 record, in dB of a full-scale sine."""
    data = np.asarray(samples, dtype=float)
    window = np.kaiser(len(data), BETA)
    spectrum = np.abs(np.fft.rfft((data - data.mean()) * window)) ** 2
    full_scale = (window.sum() / 2) ** 2
    frequency = np.arange(len(spectrum)) * fs / len(data)
    return frequency[1:], 10.0 * np.log10(spectrum[1:] / full_scale + 1e-30)


def coherent_bin(frequency, fs, count):
    """An odd bin near frequency, so the tone repeats exactly over the record."""
    target = int(round(frequency * count / fs))
    return target if target % 2 else target + 1
