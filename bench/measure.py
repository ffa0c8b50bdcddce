"""Lane measurements: PRBS, bit comparison, eye, sampling offset, energy"""

import numpy as np


class MeasureError(ValueError):
    pass


def lfsr(count, width, tap, seed):
    """Fibonacci LFSR of x^width + x^tap + 1 from a non-zero start state."""
    mask = (1 << width) - 1
    state = seed & mask
    if state == 0:
        raise MeasureError("PRBS start state must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> (width - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return np.array(bits, dtype=int)


def prbs7(count, seed=1):
    """PRBS7 (x^7 + x^6 + 1)."""
    return lfsr(count, 7, 6, seed)


def prbs9(count, seed=1):
    """PRBS9 (x^9 + x^5 + 1)."""
    return lfsr(count, 9, 5, seed)


def _check_trace(time, *traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("trace has fewer than two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is not finite and increasing")
    out = [time]
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise MeasureError("trace and time axis differ in length")
        if not np.all(np.isfinite(trace)):
            raise MeasureError("trace holds a non-finite value")
        out.append(trace)
    return out


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = _check_trace(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, instants):
    time, value = _check_trace(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the trace")
    return np.interp(instants, time, value)


def align(sent, received, settle, compare, max_latency=None):
    """Find the latency at which received best matches sent, then count errors.

    received[k] is compared with sent[k - latency]. The first `settle` bits of
    the sent stream are skipped and the next `compare` bits are counted.
    Returns (errors, bits, latency).
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if sent.size == 0 or received.size == 0:
        raise MeasureError("empty bit stream")
    if not (np.isin(sent, (0, 1)).all() and np.isin(received, (0, 1)).all()):
        raise MeasureError("bit stream holds a value other than 0 or 1")
    if max_latency is None:
        max_latency = received.size
    best = None
    for latency in range(0, max_latency + 1):
        first = settle + latency
        last = first + compare
        if last > received.size or settle + compare > sent.size:
            break
        errors = int(np.count_nonzero(received[first:last] != sent[settle:settle + compare]))
        if best is None or errors < best[0]:
            best = (errors, compare, latency)
    if best is None:
        raise MeasureError(f"too few received bits ({received.size}) to compare {compare} "
                           f"after {settle} of settling")
    return best


def interleave(first, second):
    first = np.asarray(first, dtype=int)
    second = np.asarray(second, dtype=int)
    if first.shape != second.shape:
        raise MeasureError("interleaved streams differ in length")
    out = np.empty(first.size * 2, dtype=int)
    out[0::2] = first
    out[1::2] = second
    return out


def words_to_stream(lines, level, time, strobe_times):
    """Sample four demux lines (q0 first) at each strobe; return the serial stream."""
    if len(lines) != 4:
        raise MeasureError("a demultiplexer has exactly four lines")
    samples = [sample_at(time, line, strobe_times) > level for line in lines]
    return np.array(samples, dtype=int).T.reshape(-1)


def eye(time, value, bits, first_bit_time, ui, delays, threshold=0.0):
    """Eye height and width of value against the bits launched at first_bit_time.

    Bit i is expected at first_bit_time + i*ui + delay. For every delay in
    `delays` the inner opening is the smallest sample of the ones less the
    largest sample of the zeros. The eye is the longest run of delays at
    which every one lies above the threshold and every zero below it. Its
    width is that run's length over ui, its centre the run's midpoint, and
    its height the inner opening at the centre.
    Returns (height, width_ui, centre_delay).
    """
    time, value = _check_trace(time, value)
    bits = np.asarray(bits, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if bits.size < 8 or delays.size < 3:
        raise MeasureError("too few bits or delays for an eye")
    if np.count_nonzero(bits) == 0 or np.count_nonzero(bits) == bits.size:
        raise MeasureError("eye needs both ones and zeros")
    step = delays[1] - delays[0]
    if not np.allclose(np.diff(delays), step) or step <= 0:
        raise MeasureError("delays must be evenly spaced and increasing")
    base = first_bit_time + np.arange(bits.size) * ui
    ones = bits == 1
    opening = np.empty(delays.size)
    positive = np.empty(delays.size, dtype=bool)
    for index, delay in enumerate(delays):
        samples = sample_at(time, value, base + delay) - threshold
        low_one, high_zero = samples[ones].min(), samples[~ones].max()
        opening[index] = low_one - high_zero
        positive[index] = low_one > 0 and high_zero < 0
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(np.append(positive, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    if best_length == 0:
        centre = int(np.argmax(opening))
        return float(opening[centre]), 0.0, float(delays[centre])
    if best_start == 0 or best_start + best_length == delays.size:
        raise MeasureError("eye opening reaches the end of the delay scan")
    centre_delay = delays[best_start] + (best_length - 1) * step / 2
    height = float(np.interp(centre_delay, delays, opening))
    return height, best_length * step / ui, float(centre_delay)


def sampling_positions(sample_times, eye_centres, ui):
    """Signed distance in UI from each sampling instant to its nearest eye centre, positive when late.

    The centres must be increasing, and every instant must lie within half
    a UI of the first and last centre.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    centres = np.asarray(eye_centres, dtype=float)
    if sample_times.size == 0 or centres.size < 2:
        raise MeasureError("no sampling instants or too few eye centres")
    if not np.all(np.isfinite(sample_times)) or not np.all(np.isfinite(centres)) or not ui > 0:
        raise MeasureError("sampling instants, eye centres and UI must be finite")
    if np.any(np.diff(centres) <= 0):
        raise MeasureError("eye centres are not increasing")
    if sample_times.min() < centres[0] - ui / 2 or sample_times.max() > centres[-1] + ui / 2:
        raise MeasureError("sampling instant beyond the eye centres")
    right = np.clip(np.searchsorted(centres, sample_times), 1, centres.size - 1)
    before, after = centres[right - 1], centres[right]
    nearest = np.where(sample_times - before <= after - sample_times, before, after)
    return (sample_times - nearest) / ui


def code_in_force(change_times, codes, start_code, times):
    """The code that a register holds at each time, from the times it took each value.

    Before the first change the register holds start_code.
    """
    change_times = np.asarray(change_times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    times = np.asarray(times, dtype=float)
    if change_times.shape != codes.shape or change_times.ndim != 1:
        raise MeasureError("code times and codes differ in length")
    if np.any(np.diff(change_times) < 0):
        raise MeasureError("code times run backwards")
    if codes.size == 0:
        return np.full(times.shape, float(start_code))
    index = np.searchsorted(change_times, times, side="right") - 1
    return np.where(index < 0, float(start_code), codes[np.maximum(index, 0)])


def unwrap_codes(codes, reference, period=64):
    """Codes of a circular interpolator taken within half a turn of reference."""
    codes = np.asarray(codes, dtype=float)
    return reference + (codes - reference + period / 2) % period - period / 2


def peak_to_peak(time, value, start, stop):
    """Span between the highest and lowest value over [start, stop], ends interpolated."""
    time, value = _check_trace(time, value)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError("peak-to-peak window outside the trace")
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    samples = np.concatenate([ends, inside])
    return float(samples.max() - samples.min())


def worst(values):
    """Largest magnitude of a set of named figures; returns (name, value)."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def energy_per_bit(time, currents, volts, start, stop, bits):
    """Energy per bit from supply currents (A, drawn from the supply) over [start, stop]."""
    if stop <= start or bits <= 0:
        raise MeasureError("empty energy window")
    total = 0.0
    for current, volt in zip(currents, volts):
        time_axis, current = _check_trace(time, current)
        if start < time_axis[0] or stop > time_axis[-1]:
            raise MeasureError("energy window outside the trace")
        grid = np.linspace(start, stop, 20001)
        total += volt * np.trapezoid(np.interp(grid, time_axis, current), grid)
    return total / bits


def ripple(time, value, start, stop, points=8192):
    """Peak ripple and its strongest frequency over [start, stop].

    The peak is half the span between the highest and lowest value. The
    frequency is that of the largest bin of the spectrum of the evenly
    resampled trace less its mean, DC excluded.
    Returns (peak, frequency).
    """
    time, value = _check_trace(time, value)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("ripple window outside the trace")
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, value)
    inside = value[(time >= start) & (time <= stop)]
    low, high = min(samples.min(), inside.min()), max(samples.max(), inside.max())
    if high <= low:
        raise MeasureError("ripple trace is flat")
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(points)))
    spectrum[0] = 0.0
    frequency = np.argmax(spectrum) / (stop - start)
    return float((high - low) / 2), float(frequency)


def off_harmonic(samples, periods):
    """An evenly sampled record less its content at the harmonics of a period, DC included.

    The record must span exactly `periods` periods, so that every harmonic
    falls on an FFT bin that is a multiple of `periods`. No window is applied,
    because a window would spread the harmonics into their neighbours.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise MeasureError("ripple record has fewer than four samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("ripple record holds a non-finite value")
    if periods != int(periods) or periods < 1 or samples.size < 4 * periods:
        raise MeasureError(f"a record of {samples.size} samples cannot hold {periods} whole periods")
    spectrum = np.fft.rfft(samples)
    spectrum[::int(periods)] = 0.0
    return np.fft.irfft(spectrum, samples.size)


def ripple_figures(waveform, duration):
    """Peak-to-peak, peak (largest distance from zero) and strongest frequency of a zero-mean record."""
    waveform = np.asarray(waveform, dtype=float)
    if waveform.size < 4 or not np.all(np.isfinite(waveform)) or not duration > 0:
        raise MeasureError("no ripple record to measure")
    spectrum = np.abs(np.fft.rfft(waveform))
    spectrum[0] = 0.0
    return {"pp": float(np.ptp(waveform)), "peak": float(np.max(np.abs(waveform))),
            "frequency": float(np.argmax(spectrum) / duration)}


def off_harmonic_ripple(time, value, start, stop, period, points=64):
    """Ripple over [start, stop] away from the harmonics of period, resampled at points per period.

    Returns peak-to-peak, peak and the strongest frequency of what is left.
    """
    time, value = _check_trace(time, value)
    if not period > 0 or stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("ripple window outside the trace")
    periods = int(round((stop - start) / period))
    if periods < 1 or abs((stop - start) - periods * period) > 1e-6 * period:
        raise MeasureError(f"the ripple window holds {(stop - start) / period:.4f} periods, not a whole number")
    grid = start + np.arange(periods * points) * (stop - start) / (periods * points)
    samples = np.interp(grid, time, value)
    return ripple_figures(off_harmonic(samples, periods), stop - start)


def edge_check(sent, edges, settle, compare, max_latency=None, latency=None):
    """Compare edge samples with the bits on either side where those are equal.

    edges[k] is the sample of the crossing between sent[k - latency] and
    sent[k - latency + 1]. Returns (errors, checked, latency) at the given
    latency, or else at the latency with the fewest errors.
    """
    sent = np.asarray(sent, dtype=int)
    edges = np.asarray(edges, dtype=int)
    if sent.size < settle + compare + 1 or edges.size == 0:
        raise MeasureError("too few bits for an edge check")
    if not np.isin(edges, (0, 1)).all():
        raise MeasureError("edge stream holds a value other than 0 or 1")
    window = sent[settle:settle + compare + 1]
    equal = window[:-1] == window[1:]
    if max_latency is None:
        max_latency = edges.size
    candidates = range(0, max_latency + 1) if latency is None else [latency]
    best = None
    for shift in candidates:
        first = settle + shift
        if first + compare > edges.size:
            break
        got = edges[first:first + compare]
        errors = int(np.count_nonzero(got[equal] != window[:-1][equal]))
        if best is None or errors < best[0]:
            best = (errors, int(np.count_nonzero(equal)), shift)
    if best is None:
        raise MeasureError("too few edge samples to compare")
    return best
