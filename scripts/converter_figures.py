"""Static linearity, spectrum and sample-by-sample comparison of converter codes."""

import cmath
import math

BITS = 8
CODES = 1 << BITS


class FigureError(ValueError):
    pass


def _codes(codes):
    codes = list(codes)
    if not codes:
        raise FigureError("no codes")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise FigureError(f"not an {BITS}-bit code: {code!r}")
    return codes


def code_linearity(codes):
    """DNL of codes 1 to 254 and INL at the 255 code edges 1 to 255, in LSB, from the codes of a uniform ramp that
    rises past both ends of the range. A code's width is its count of ramp points; the LSB is the mean width of codes
    1 to 254, so the INL is an end-point fit: zero at the first and the last edge."""
    codes = _codes(codes)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise FigureError("the ramp does not reach both end codes")
    counts = [0] * CODES
    for code in codes:
        counts[code] += 1
    inner = counts[1:CODES - 1]
    lsb = sum(inner) / len(inner)
    dnl = [width / lsb - 1 for width in inner]
    inl, edge = [], 0.0
    for step in dnl:
        inl.append(edge)
        edge += step
    inl.append(edge)
    return dnl, inl


def static_linearity(codes):
    """Worst DNL and INL in LSB (as code_linearity defines them), missing codes and reversals of a uniform ramp.
    A reversal is a code below the one before it."""
    codes = _codes(codes)
    dnl, inl = code_linearity(codes)
    reversals = sum(1 for before, after in zip(codes, codes[1:]) if after < before)
    return {
        "dnl_max_lsb": max(abs(value) for value in dnl),
        "inl_max_lsb": max(abs(value) for value in inl),
        # no ramp point: width 0, DNL exactly -1
        "missing_codes": sum(1 for value in dnl if value == -1.0),
        "reversals": reversals,
    }


def _fft(values):
    size = len(values)
    if size == 1:
        return list(values)
    even = _fft(values[0::2])
    odd = _fft(values[1::2])
    turned = [cmath.exp(-2j * math.pi * k / size) * odd[k] for k in range(size // 2)]
    return [even[k] + turned[k] for k in range(size // 2)] + [even[k] - turned[k] for k in range(size // 2)]


def spectrum(codes, signal_bin):
    """SNDR and SFDR in dB of a coherent record (no window): every bin but DC and the signal is noise and
    distortion, and the largest of them is the spur."""
    codes = _codes(codes)
    size = len(codes)
    if size & (size - 1) or size < 16:
        raise FigureError(f"a coherent record needs a power-of-two length, not {size}")
    if not 0 < signal_bin < size // 2 or math.gcd(signal_bin, size) != 1:
        raise FigureError(f"bin {signal_bin} is not a coherent tone of {size} samples")
    mean = sum(codes) / size
    bins = _fft([code - mean for code in codes])
    power = [abs(value) ** 2 for value in bins[1:size // 2]]
    signal = power[signal_bin - 1]
    rest = power[:signal_bin - 1] + power[signal_bin:]
    if signal == 0:
        raise FigureError("no signal in the record")
    return {
        "sndr_db": 10 * math.log10(signal / sum(rest)),
        "sfdr_db": 10 * math.log10(signal / max(rest)),
    }


def max_difference(first, second):
    """Largest code difference, sample by sample, of two records of the same input."""
    first, second = _codes(first), _codes(second)
    if len(first) != len(second):
        raise FigureError(f"{len(first)} codes against {len(second)}")
    return max(abs(a - b) for a, b in zip(first, second))
