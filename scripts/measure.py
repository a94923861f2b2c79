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


def wrap(phase):
    """Phase in UI folded into [-0.5, 0.5)."""
    return (np.asarray(phase, dtype=float) + 0.5) % 1.0 - 0.5


def sampling_phase(clock_edges, grid_start, ui, largest_step=0.25):
    """Phase in UI of each sampling instant against the grid grid_start + k*ui.

    A later instant has a larger phase. The first instant is placed in [0, 1), so
    a clock at the centre of the eye reads 0.5, and the rest are unwrapped from it,
    so a drift across a UI boundary goes on past 1 or below 0 without a jump.
    """
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasureError("need at least two sampling instants")
    if not (np.all(np.isfinite(edges)) and np.isfinite(grid_start) and np.isfinite(ui)) or ui <= 0:
        raise MeasureError("sampling instants, grid start and UI must be finite, UI positive")
    if np.any(np.diff(edges) < 0.5 * ui):
        raise MeasureError("sampling instants closer than half a UI or out of order")

    position = (edges - grid_start) / ui
    phase = position - np.floor(position)
    step = wrap(np.diff(phase))
    if np.any(np.abs(step) > largest_step):
        worst = int(np.argmax(np.abs(step)))
        raise MeasureError(f"phase moves {step[worst]:+.3f} UI between instants at "
                           f"{edges[worst]:.6g} and {edges[worst + 1]:.6g} s")
    return phase[0] + np.concatenate(([0.0], np.cumsum(step)))


def _phase_track(times, phases):
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape or len(times) < 2:
        raise MeasureError("need equal lengths of at least two times and phases")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phases))):
        raise MeasureError("times or phases that are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times are not increasing")
    return times, phases


def settled_phase(times, phases, ui, settle_ui=64, after=None):
    """Mean phase over the last settle_ui UI, and its largest excursion from that mean.

    The span must lie after `after` (the first preamble edge) and hold samples
    from its start, so a short run fails rather than settling on its lock transient.
    """
    times, phases = _phase_track(times, phases)
    if not (np.isfinite(ui) and ui > 0 and settle_ui > 0):
        raise MeasureError("UI and settling span must be positive")
    start = times[-1] - settle_ui * ui
    if after is not None and start < after:
        raise MeasureError(f"run ends {(times[-1] - after) / ui:.1f} UI after the first edge, "
                           f"shorter than the {settle_ui} UI settling span")
    if start - times[0] < 0:
        raise MeasureError(f"phase track covers {(times[-1] - times[0]) / ui:.1f} UI, "
                           f"shorter than the {settle_ui} UI settling span")
    span = phases[times >= start]
    settled = float(np.mean(span))
    return settled, float(np.max(np.abs(span - settled)))


def lock_time(times, phases, first_edge, ui, window=0.05, settle_ui=64, span_ui=None):
    """UI from first_edge until the phase enters +-window of its settled phase for good.

    The settled phase is the mean over the last settle_ui UI. The entry is
    interpolated between the last sample outside the window and the next, and a
    phase inside the window from before first_edge on gives 0. The phase never
    settles when it leaves the window within that last span itself. With span_ui,
    only the samples up to span_ui after first_edge are searched for the entry,
    and a phase still outside the window at the end of that span never settles.
    """
    times, phases = _phase_track(times, phases)
    if not (np.isfinite(first_edge) and window > 0):
        raise MeasureError("first edge must be finite and the window positive")
    if times[-1] <= first_edge:
        raise MeasureError("no sampling instant after the first edge")
    settled, excursion = settled_phase(times, phases, ui, settle_ui, after=first_edge)
    if excursion > window:
        raise MeasureError(f"phase never settles: it wanders {excursion:.3f} UI from its mean "
                           f"over the last {settle_ui} UI, beyond the {window} UI window")

    deviation = phases - settled
    if span_ui is not None:
        if not span_ui > 0 or first_edge + span_ui * ui > times[-1]:
            raise MeasureError(f"a lock span of {span_ui} UI does not fit the phase track")
        deviation = deviation[times <= first_edge + span_ui * ui]
        if abs(deviation[-1]) > window:
            raise MeasureError(f"phase never settles within {span_ui} UI of the first edge")
    outside = np.nonzero(np.abs(deviation) > window)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    before, after = deviation[last], deviation[last + 1]
    bound = window if before > 0 else -window
    entry = times[last] + (before - bound) / (before - after) * (times[last + 1] - times[last])
    return max(0.0, float(entry - first_edge) / ui)


def wander(times, phases, start, stop):
    """Peak-to-peak phase, in UI, of the sampling instants from start to stop."""
    times, phases = _phase_track(times, phases)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError("the wander span must be finite and end after it starts")
    inside = phases[(times >= start) & (times <= stop)]
    if len(inside) < 2:
        raise MeasureError("fewer than two sampling instants in the wander span")
    return float(np.max(inside) - np.min(inside))


def start_phase(times, phases, first_edge, ui, settle_ui=64):
    """Phase at first_edge less the settled phase, in UI wrapped to [-0.5, 0.5).

    Positive means the clock samples later than where it settles.
    """
    times, phases = _phase_track(times, phases)
    if not np.isfinite(first_edge) or first_edge < times[0] or first_edge > times[-1]:
        raise MeasureError("first edge lies outside the phase track")
    settled, _ = settled_phase(times, phases, ui, settle_ui, after=first_edge)
    return float(wrap(np.interp(first_edge, times, phases) - settled))


def first_edge(time, diff, arrival, ui, edges=32, skip=2):
    """Time of the first preamble edge at the slicer inputs.

    diff is the differential CTLE output and arrival the expected time of the
    first preamble edge, good to about a UI. The line must be idle from 3 to 2 UI
    before arrival. The first step out of idle to half the preamble swing fixes
    which UI each later edge belongs to, and the zero crossings of edges skip
    to edges - 1, less k UI each, are averaged to give the return. The first
    edges are skipped because they start from the idle line, and the defaults
    take as many rising as falling edges, so a CTLE offset cancels.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.shape != diff.shape or time.ndim != 1 or not np.all(np.isfinite(diff)):
        raise MeasureError("CTLE output must be finite and match its time axis")
    if not 0 < skip < edges:
        raise MeasureError("skip must leave some preamble edges")
    if arrival - 3 * ui < time[0] or arrival + (edges + 2) * ui > time[-1]:
        raise MeasureError("preamble lies outside the waveform")

    # swing, idle line and the step out of it
    found = np.sort(np.concatenate((crossings(time, diff, 0.0, True),
                                    crossings(time, diff, 0.0, False))))
    middle = (found[1:] + found[:-1]) / 2
    middle = middle[(middle > arrival + skip * ui) & (middle < arrival + edges * ui)]
    if len(middle) < 2:
        raise MeasureError("no preamble at the slicer inputs")
    swing = float(np.median(np.abs(np.interp(middle, time, diff))))
    idle = (time >= arrival - 3 * ui) & (time <= arrival - 2 * ui)
    level = float(np.median(diff[idle]))
    if np.max(np.abs(diff[idle] - level)) > swing / 4:
        raise MeasureError("line is not idle before the preamble")
    search = time >= arrival - 2 * ui
    risen = np.nonzero(search & (np.abs(diff - level) > swing / 2))[0]
    if len(risen) == 0 or time[risen[0]] > arrival + 2 * ui:
        raise MeasureError("no step out of idle within 2 UI of the arrival")
    onset = time[risen[0]]

    # full-swing edges on the grid of the onset
    index = np.round((found - onset) / ui)
    keep = (index >= skip) & (index < edges)
    index, found = index[keep], found[keep]
    wanted = edges - skip
    if len(index) != wanted or len(np.unique(index)) != wanted:
        raise MeasureError(f"{len(index)} zero crossings for {wanted} preamble edges at the slicers")
    origin = found - index * ui
    if np.ptp(origin) > 0.25 * ui:
        raise MeasureError(f"preamble edges at the slicers spread over {np.ptp(origin) / ui:.2f} UI")
    return float(np.mean(origin))


def agreement_pct(model, transistor):
    """Difference of the model figure from the transistor figure, in percent of the latter."""
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise MeasureError("model and transistor figures must be finite")
    if transistor <= 0:
        raise MeasureError(f"transistor figure {transistor} is not positive")
    return abs(model - transistor) / transistor * 100


# Kvco times the acquisition current for a 0.04-UI step with R = 1.2 kohm: 2 GHz/V and 66.7 uA
KVCO_ICP_TARGET = 2e9 * 66.7e-6


def gain_error_pct(current, kvco, res_scale):
    """How far the acquisition step, Kvco times Icp times R, lies from the loop's target, in
    percent. The pump's current follows 1/R by design, so R's spread is counted with it."""
    values = (current, kvco, res_scale)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"gain error: current {current} A, Kvco {kvco} Hz/V, R scale {res_scale}")
    return float(100 * abs(current * kvco * res_scale / KVCO_ICP_TARGET - 1))
