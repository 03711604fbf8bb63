import importlib.util
from pathlib import Path

import pytest

from model import mapping

CASES = Path(__file__).parent / "cases"
SOURCE = Path(mapping.__file__)


def ntf_error(module, coefficients, count=16):
    """Largest deviation of the NTF's impulse response from that of (1 - z^-1)^2."""
    numerator, denominator = module.ntf(coefficients)
    response = module.impulse_response(numerator, denominator, count)
    target = [1.0, -2.0, 1.0] + [0.0] * (count - 3)
    return max(abs(a - b) for a, b in zip(response, target))


def patched_copy(patch, folder):
    """Apply a unified diff to a copy of the mapping and import the copy."""
    text = SOURCE.read_text()
    hunks = patch.read_text().split("\n@@")[1:]
    assert hunks, f"no hunk in {patch}"
    for hunk in hunks:
        body = hunk.splitlines()[1:]
        old = "\n".join(line[1:] for line in body if line[:1] in (" ", "-"))
        new = "\n".join(line[1:] for line in body if line[:1] in (" ", "+"))
        assert text.count(old) == 1, f"{patch} does not apply to {SOURCE}"
        text = text.replace(old, new)
    copy = folder / "mapping_patched.py"
    copy.write_text(text)
    spec = importlib.util.spec_from_file_location("mapping_patched", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def brute_force_response(coefficients, samples, steps=20000):
    """Sampled y of the two integrators, integrated in fine steps."""
    a1, a2 = coefficients["ts_tau1"], coefficients["ts_tau2"]
    k1, k2, start = coefficients["k1"], coefficients["k2"], coefficients["delay"]
    x1 = x2 = 0.0
    dt = 1.0 / steps
    response = [0.0]
    for n in range(1, samples):
        for step in range(steps):
            t = n - 1 + (step + 0.5) * dt
            level = 1.0 if start <= t < start + 1 else 0.0
            x2 += a2 * (x1 + 0.5 * a1 * level * dt) * dt
            x1 += a1 * level * dt
        response.append(k1 * x1 + k2 * x2)
    return response


# PLAIN LOOP

def test_plain_loop_recovers_second_order_ntf():
    coefficients = mapping.read_coefficients(CASES / "mapping_plain.txt")
    assert ntf_error(mapping, coefficients) < 1e-9


def test_plain_loop_filter():
    coefficients = mapping.read_coefficients(CASES / "mapping_plain.txt")
    numerator, denominator = mapping.loop_filter(coefficients)
    assert denominator == [1.0, -2.0, 1.0]
    # 6 L(z) = (2 z^-1 - z^-2) / (1 - z^-1)^2
    assert numerator == pytest.approx([0.0, 1 / 3, -1 / 6], abs=1e-12)
    assert mapping.quantizer_gain(numerator, denominator) == pytest.approx(6.0, rel=1e-12)


def test_plain_pulse_response():
    coefficients = mapping.read_coefficients(CASES / "mapping_plain.txt")
    # y[n] = 1/4 + (n - 1/2)/6 once the pulse is over
    expected = [0.0] + [0.25 + (n - 0.5) / 6 for n in range(1, 8)]
    assert mapping.pulse_response(coefficients, 8) == pytest.approx(expected, abs=1e-12)


# DAC EDGE AND DELAY

def test_swapped_dac_edge_is_caught(tmp_path):
    coefficients = mapping.read_coefficients(CASES / "mapping_plain.txt")
    swapped = patched_copy(CASES / "mapping_swapped_edge.patch", tmp_path)
    assert ntf_error(swapped, coefficients) > 0.1

    # No quantizer gain rescues it: the swapped loop has a delay-free path.
    numerator, denominator = swapped.loop_filter(coefficients)
    assert abs(numerator[0]) > 0.1
    for gain in [0.5 * step for step in range(1, 41)]:
        closed = [d + gain * n for d, n in zip(denominator, numerator + [0.0] * 3)]
        response = mapping.impulse_response(denominator, closed, 8)
        assert max(abs(a - b) for a, b in zip(response, [1.0, -2.0, 1.0, 0, 0, 0, 0, 0])) > 0.1


def test_pulse_response_with_delay_matches_integration():
    coefficients = mapping.read_coefficients(CASES / "mapping_delay.txt")
    exact = mapping.pulse_response(coefficients, 6)
    assert exact == pytest.approx(brute_force_response(coefficients, 6), abs=1e-6)
    # y[1] = (0.7/4) + 0.7^2/2 / 6, which a swapped edge or a factor of 2 would miss
    assert exact[1] == pytest.approx(0.7 / 4 + 0.245 / 6, abs=1e-12)


@pytest.mark.parametrize("delay", [0.0, 0.3, 1.0, 1.4])
def test_loop_filter_reproduces_pulse_response(delay):
    coefficients = mapping.read_coefficients(CASES / "mapping_plain.txt")
    coefficients["delay"] = delay
    numerator, denominator = mapping.loop_filter(coefficients)
    response = mapping.impulse_response(numerator, denominator, 20)
    assert response == pytest.approx(mapping.pulse_response(coefficients, 20), abs=1e-12)


def test_delay_moves_the_ntf():
    coefficients = mapping.read_coefficients(CASES / "mapping_delay.txt")
    assert ntf_error(mapping, coefficients) > 0.05


# MALFORMED FILES

@pytest.mark.parametrize(
    "name, message",
    [
        ("mapping_missing.txt", "missing delay"),
        ("mapping_duplicate.txt", "k2 is given twice"),
        ("mapping_unknown.txt", "unknown coefficient 'k3'"),
        ("mapping_garbled.txt", "ts_tau2 = '1/6' is not a number"),
        ("mapping_no_equals.txt", "expected 'name = value'"),
        ("mapping_empty.txt", "missing ts_tau1, ts_tau2, k1, k2, delay"),
    ],
)
def test_malformed_file_is_rejected(name, message):
    with pytest.raises(ValueError, match=message):
        mapping.read_coefficients(CASES / name)


def test_absent_file_is_rejected():
    with pytest.raises(OSError):
        mapping.read_coefficients(CASES / "mapping_absent.txt")
