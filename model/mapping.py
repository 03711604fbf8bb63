import math

# Time is in clock periods. x1 = ts_tau1 * integral of the DAC level, x2 =
# ts_tau2 * integral of x1 and y = k1 * x1 + k2 * x2. The NRZ DAC holds its
# level for one period from `delay` after the sampling edge. Polynomials are
# lists of coefficients in ascending powers of z^-1.

NAMES = ("ts_tau1", "ts_tau2", "k1", "k2", "delay")


def read_coefficients(path):
    coefficients = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}, line {number}"
        if line.count("=") != 1:
            raise ValueError(f"{where}: expected 'name = value', got {raw.strip()!r}")
        name, text = (part.strip() for part in line.split("="))
        if name not in NAMES:
            raise ValueError(f"{where}: unknown coefficient {name!r} (known: {', '.join(NAMES)})")
        if name in coefficients:
            raise ValueError(f"{where}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{where}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{where}: {name} = {text!r} is not finite")
        coefficients[name] = value

    missing = [name for name in NAMES if name not in coefficients]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for name in ("ts_tau1", "ts_tau2"):
        if coefficients[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive, got {coefficients[name]}")
    if coefficients["delay"] < 0:
        raise ValueError(f"{path}: delay must not be negative, got {coefficients['delay']}")
    return coefficients


def _check(coefficients):
    missing = [name for name in NAMES if name not in coefficients]
    if missing:
        raise ValueError(f"coefficients lack {', '.join(missing)}")


def pulse_response(coefficients, samples):
    """y[n] at t = n*Ts for a unit DAC level held from delay to delay + 1."""
    _check(coefficients)
    a1 = coefficients["ts_tau1"]
    a2 = coefficients["ts_tau2"]
    k1 = coefficients["k1"]
    k2 = coefficients["k2"]
    start = coefficients["delay"]

    response = []
    for n in range(samples):
        elapsed = n - start
        if elapsed <= 0:
            first, second = 0.0, 0.0
        elif elapsed < 1:
            first, second = elapsed, elapsed * elapsed / 2
        else:
            first, second = 1.0, elapsed - 0.5
        response.append(k1 * a1 * first + k2 * a1 * a2 * second)
    return response


def loop_filter(coefficients):
    """L(z) as (numerator, denominator); the denominator is (1 - z^-1)^2."""
    denominator = [1.0, -2.0, 1.0]

    # Once the pulse has ended, y[n] is a straight line, so its second
    # difference, the numerator, is zero from two samples later on.
    settled = math.floor(coefficients["delay"]) + 2
    response = pulse_response(coefficients, settled + 2)
    numerator = [
        sum(denominator[k] * response[n - k] for k in range(3) if n - k >= 0)
        for n in range(settled + 2)
    ]
    scale = max(abs(value) for value in numerator)
    numerator = [0.0 if abs(value) <= 1e-12 * scale else value for value in numerator]
    while len(numerator) > 1 and numerator[-1] == 0:
        numerator.pop()
    return numerator, denominator


def quantizer_gain(numerator, denominator):
    """Gain g that brings 1 + g*L(z) closest to 1/(1 - z^-1)^2, a pole-free NTF."""
    length = max(len(numerator), len(denominator))
    num = numerator + [0.0] * (length - len(numerator))
    den = denominator + [0.0] * (length - len(denominator))
    power = sum(value * value for value in num[1:])
    if power == 0:
        raise ValueError("loop filter has no delayed response, so no quantizer gain fits")
    return -sum(a * b for a, b in zip(den[1:], num[1:])) / power


def ntf(coefficients):
    """NTF = 1/(1 + g*L(z)) as (numerator, denominator), g from quantizer_gain.

    A single-bit quantizer has no gain of its own, so the loop filter is taken
    up to the scale that gives the NTF the fewest poles.
    """
    numerator, denominator = loop_filter(coefficients)
    gain = quantizer_gain(numerator, denominator)
    length = max(len(numerator), len(denominator))
    closed = [
        (denominator[k] if k < len(denominator) else 0.0)
        + gain * (numerator[k] if k < len(numerator) else 0.0)
        for k in range(length)
    ]
    lead = closed[0]
    return [value / lead for value in denominator], [value / lead for value in closed]


def impulse_response(numerator, denominator, count):
    if denominator[0] == 0:
        raise ValueError("denominator has no z^0 term")
    output = []
    for n in range(count):
        value = numerator[n] if n < len(numerator) else 0.0
        value -= sum(denominator[k] * output[n - k] for k in range(1, min(n, len(denominator) - 1) + 1))
        output.append(value / denominator[0])
    return output
