def to_bits(levels, threshold):
    """Logic levels sampled once a cycle, as +1 (high) and -1 (low)."""
    return [1 if level > threshold else -1 for level in levels]


def sinc2_weights(length):
    """Triangular weights of a second-order sinc filter spanning length samples."""
    if length < 2 or length % 2:
        raise ValueError("sinc2 length must be even and at least 2")
    half = length // 2
    return [min(n + 1, length - n) if n < half else length - n for n in range(length)]


def sinc2_mean(bits, settle, length):
    """sinc2-weighted mean of the bits after the settling cycles."""
    if settle < 0:
        raise ValueError("settling cycles must not be negative")
    window = bits[settle:settle + length]
    if len(window) < length:
        raise ValueError(f"{len(bits)} cycles recorded, {settle + length} needed")
    weights = sinc2_weights(length)
    return sum(w * b for w, b in zip(weights, window)) / sum(weights)


def error_pct_fs(mean, target):
    """Error of a bitstream mean against its target, in % of full scale (+-1)."""
    return 100.0 * abs(mean - target)
