"""Measurements on lane waveforms: PRBS, bit comparison, eye, energy, frequency."""
import numpy as np


class MeasureError(RuntimeError):
    pass


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), as sent by the bench transmitter."""
    if not 0 < seed < 128:
        raise MeasureError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def read_table(path, columns):
    """Rows of an ngspice wrdata file, with the expected column count."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: {data.shape} rows and columns, want {columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return data


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start, stop, least=3):
    """Mean frequency from rising crossings inside [start, stop]."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise MeasureError(f"fewer than {least} edges between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def sample(time, value, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, value)


def serialise(words_even, words_odd, even_first=True):
    """Interleave the 1:4 words of the two data slicers into one bit stream.

    Each row of words_even and words_odd holds q0..q3 of one 1 GHz cycle, oldest first.
    """
    even = np.asarray(words_even, dtype=np.int8)
    odd = np.asarray(words_odd, dtype=np.int8)
    if even.shape != odd.shape or even.ndim != 2:
        raise MeasureError("word arrays must have equal two-dimensional shapes")
    first, second = (even, odd) if even_first else (odd, even)
    stream = np.empty(first.size * 2, dtype=np.int8)
    stream[0::2] = first.reshape(-1)
    stream[1::2] = second.reshape(-1)
    return stream


def compare(received, sent, first, count, latencies):
    """Errors of received against sent[first:first + count], at the best latency.

    received[k + latency] is taken as sent[k]. Polarity is never searched, so an
    inverted lane shows as errors. Returns (errors, latency).
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if first < 0 or first + count > len(sent):
        raise MeasureError("comparison window lies outside the sent bits")
    if count < 1:
        raise MeasureError("nothing to compare")
    reference = sent[first:first + count]
    best = None
    for latency in latencies:
        start = first + latency
        if start < 0 or start + count > len(received):
            continue
        errors = int(np.count_nonzero(received[start:start + count] != reference))
        if best is None or errors < best[0]:
            best = (errors, latency)
    if best is None:
        raise MeasureError("received stream too short for any latency")
    return best


def eye(time, value, instants, bits, ui, steps=41):
    """Inner eye height at the instants and eye width around them.

    value is the differential signal, instants the sampling times of the bits.
    The height is the lowest '1' less the highest '0' at the instants. The width
    is the span of offsets around the instants, within +-0.5 UI, over which that
    opening stays above zero, in UI.
    """
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    if len(bits) != len(instants) or len(bits) < 4:
        raise MeasureError("need one bit for each sampling instant, at least four")
    if bits.min() == bits.max():
        raise MeasureError("an eye needs both ones and zeros")
    offsets = np.linspace(-0.5, 0.5, steps)
    opening = np.empty(steps)
    for index, offset in enumerate(offsets):
        level = sample(time, value, instants + offset * ui)
        opening[index] = level[bits == 1].min() - level[bits == 0].max()
    centre = steps // 2
    height = opening[centre]
    if height <= 0:
        return height, 0.0
    low = centre
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = centre
    while high < steps - 1 and opening[high + 1] > 0:
        high += 1

    def edge(inner, outer):
        a, b = opening[inner], opening[outer]
        return offsets[inner] + (offsets[outer] - offsets[inner]) * a / (a - b)

    left = edge(low, low - 1) if low > 0 else offsets[0]
    right = edge(high, high + 1) if high < steps - 1 else offsets[-1]
    return height, right - left


def energy_per_bit(time, current, vdd, start, stop, bits):
    """Supply energy over [start, stop] per bit; current flows out of the supply."""
    if bits < 1 or stop <= start:
        raise MeasureError("energy window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("energy window outside the waveform")
    mask = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[mask], [stop]))
    drawn = np.interp(grid, time, current)
    return vdd * np.trapezoid(drawn, grid) / bits
