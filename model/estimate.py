"""Eye and error-rate estimates"""

import math

import numpy as np

UI = 62.5e-12
LOG10_FLOOR = -30.0
SCAN_STEP = 0.25e-12
TIMING_STEP = 0.05e-12
# The random jitter is integrated to 12 sigma, past which its weight lies below
# the 1e-30 floor of the estimate.
JITTER_REACH = 12.0
PRBS7_START = 0x5A
# Past the supply the fully limited CTLE chain droops by a few microvolts, so a
# fall of its static compression up to this much between neighbours is accepted.
CHAIN_DROOP = 0.1e-3


class EstimateError(ValueError):
    pass


def finite_number(value, name, low=None):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EstimateError(f"{name} must be a number") from None
    if not math.isfinite(value):
        raise EstimateError(f"{name} is not finite")
    if low is not None and value < low:
        raise EstimateError(f"{name} {value:g} lies below {low:g}")
    return value


def pulse_table(time, pulse):
    """A pulse response on an increasing time grid, checked."""
    try:
        time = np.asarray(time, dtype=float)
        pulse = np.asarray(pulse, dtype=float)
    except (TypeError, ValueError):
        raise EstimateError("the pulse must be arrays of numbers") from None
    if time.ndim != 1 or time.size < 4 or pulse.shape != time.shape:
        raise EstimateError("the pulse needs matching time and value arrays of four points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise EstimateError("the pulse holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise EstimateError("the pulse's time grid does not increase")
    if np.abs(pulse).max() <= 0:
        raise EstimateError("the pulse is empty")
    return time, pulse


def level_map(transfer, offset, chain=None):
    """Map from a linear level to the decision node.

    chain (grid, values), if given, compresses the level first as the CTLE
    chain does, held at its ends; then the offset is added and the transfer
    (grid, values), if given, applied.
    """
    offset = finite_number(offset, "offset")
    compress = table_map(chain, "chain", strict=False, droop=CHAIN_DROOP) if chain is not None else None
    # The transfer holds its last measured value past the nearer side's reach
    # of the sweep (characterise.transfer_table), so it may stay level there.
    transfer_map = table_map(transfer, "transfer", strict=False) if transfer is not None else None

    def mapped(level):
        level = np.asarray(level, dtype=float)
        if compress is not None:
            level = compress(level)
        level = level + offset
        return transfer_map(level) if transfer_map is not None else level
    return mapped


def table_map(table, name, strict, droop=0.0):
    """Interpolation in a (grid, values) table held at its ends.

    The values must rise; with strict=False they may stay level, and fall by
    at most droop between neighbours.
    """
    try:
        grid, values = (np.asarray(part, dtype=float) for part in table)
    except (TypeError, ValueError):
        raise EstimateError(f"the {name} must be a grid and its values") from None
    if grid.ndim != 1 or grid.size < 2 or values.shape != grid.shape:
        raise EstimateError(f"the {name} needs a grid and values of one size")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(values))):
        raise EstimateError(f"the {name} holds a non-finite value")
    steps = np.diff(values)
    if np.any(np.diff(grid) <= 0):
        raise EstimateError(f"the {name}'s grid does not increase")
    falls = np.nonzero((steps < -droop) | ((steps <= 0) if strict else False))[0]
    if falls.size or values[-1] <= values[0]:
        where = f" at {grid[falls[0]]:.4g}" if falls.size else ""
        raise EstimateError(f"the {name} does not rise over an increasing grid{where}")
    return lambda level: np.interp(level, grid, values)


def reach(time, ages, ui):
    """Bit distances, in UI, over which a pulse reaches a decided bit sampled at any of ages."""
    first = int(np.floor((time[0] - np.max(ages)) / ui))
    last = int(np.ceil((time[-1] - np.min(ages)) / ui))
    return range(first, last + 1)


def cursors(time, pulse, age, ui=UI):
    """Main cursor at the decided bit's age, and every other cursor at whole UI from it.

    Positive distances are earlier bits (post-cursors), negative ones later
    bits (pre-cursors); the pulse is zero outside its grid.
    """
    time, pulse = pulse_table(time, pulse)
    age = finite_number(age, "age")
    ui = finite_number(ui, "ui", low=1e-15)
    distances = np.array([k for k in reach(time, [age], ui) if k != 0])
    main = float(np.interp(age, time, pulse, left=0.0, right=0.0))
    others = np.interp(age + distances * ui, time, pulse, left=0.0, right=0.0)
    return main, others


def peak_distortion(time, pulse, ages, ui=UI):
    """Worst-case linear level of a one at each age: main cursor less the sum of the other cursors' magnitudes."""
    time, pulse = pulse_table(time, pulse)
    ages = np.atleast_1d(np.asarray(ages, dtype=float))
    if ages.size == 0 or not np.all(np.isfinite(ages)):
        raise EstimateError("peak distortion needs finite ages")
    ui = finite_number(ui, "ui", low=1e-15)
    worst = np.interp(ages, time, pulse, left=0.0, right=0.0)
    for k in reach(time, ages, ui):
        if k != 0:
            worst = worst - np.abs(np.interp(ages + k * ui, time, pulse, left=0.0, right=0.0))
    return worst


def pd_height(time, pulse, age, offset=0.0, transfer=None, ui=UI, chain=None):
    """Peak-distortion eye height at one age, after the chain, the offset and the transfer."""
    mapped = level_map(transfer, offset, chain)
    worst = peak_distortion(time, pulse, age, ui)[0]
    return float(mapped(worst) - mapped(-worst))


def longest_run(flags):
    """Start and length of the first longest run of true values."""
    best_start, best, start, run = 0, 0, 0, 0
    for index, flag in enumerate(list(flags) + [False]):
        if flag:
            start = index if run == 0 else start
            run += 1
        else:
            if run > best:
                best_start, best = start, run
            run = 0
    return best_start, best


def pd_eye(time, pulse, ages, offset=0.0, transfer=None, threshold=0.0, ui=UI, chain=None):
    """Peak-distortion eye over a scan of ages of the decided bit.

    The worst one and worst zero superpose linearly in the pulse's own domain,
    then pass through the chain's compression, the offset and the transfer. The eye is open at an age
    when the worst one lies above the threshold and the worst zero below it.
    Returns the worst one and zero and the height at each age, the width of
    the longest open run in UI and that run's centre age.
    """
    ages = np.asarray(ages, dtype=float)
    if ages.ndim != 1 or ages.size < 3:
        raise EstimateError("the eye needs a scan of three ages or more")
    step = ages[1] - ages[0]
    if step <= 0 or not np.allclose(np.diff(ages), step, rtol=1e-6, atol=0):
        raise EstimateError("the eye's ages must be evenly spaced and increasing")
    threshold = finite_number(threshold, "threshold")
    mapped = level_map(transfer, offset, chain)
    worst = peak_distortion(time, pulse, ages, ui)
    one, zero = mapped(worst), mapped(-worst)
    start, length = longest_run((one > threshold) & (zero < threshold))
    if length and (start == 0 or start + length == ages.size):
        raise EstimateError("the peak-distortion eye reaches the end of its scan")
    centre = ages[start] + (length - 1) * step / 2 if length else float("nan")
    return {"one": one, "zero": zero, "height": one - zero, "width_ui": length * step / ui, "centre": centre}


def decided_age(instant, launch_phase, pulse_centre, ui=UI):
    """Age of the bit that a sample decides: the bit launched on the UI grid whose pulse centre lies nearest."""
    instant = finite_number(instant, "sampling instant")
    launch_phase = finite_number(launch_phase, "launch phase")
    pulse_centre = finite_number(pulse_centre, "pulse centre")
    ui = finite_number(ui, "ui", low=1e-15)
    offset = instant - launch_phase - pulse_centre
    return pulse_centre + offset - ui * np.round(offset / ui)


def gaussian_tail(x):
    """Probability that a standard normal variable exceeds x."""
    x = np.asarray(x, dtype=float)
    return 0.5 * np.frompyfunc(math.erfc, 1, 1)(x / math.sqrt(2.0)).astype(float)


def prbs7_bits(count, start=PRBS7_START):
    """PRBS7 bits, b[n] = b[n-7] xor b[n-6], from a 7-bit start state as the model's source sends them."""
    if not 0 < start < 128:
        raise EstimateError(f"PRBS7 start state {start} is not a nonzero 7-bit value")
    state, bits = start, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def prbs7_levels(time, pulse, ages, ui=UI):
    """Linear level of every bit of one PRBS7 period, repeated, at each age; and the bits as +-1."""
    bits = 2.0 * prbs7_bits(127) - 1.0
    levels = np.zeros((bits.size, ages.size))
    for k in reach(time, ages, ui):
        values = np.interp(ages + k * ui, time, pulse, left=0.0, right=0.0)
        levels += np.roll(bits, k)[:, None] * values[None, :]
    return bits, levels


def worst_rate(rates):
    """Name and value of the highest of several error rates."""
    if not rates:
        raise EstimateError("no error rate to pick the worst from")
    for name, value in rates.items():
        finite_number(value, f"error rate {name}", low=0.0)
    name = max(rates, key=lambda key: rates[key])
    return name, float(rates[name])


def floored_log10(rate):
    rate = finite_number(rate, "error rate", low=0.0)
    return max(LOG10_FLOOR, math.log10(rate)) if rate > 0 else LOG10_FLOOR


def error_rate(time, pulse, age, noise_sigma, jitter_sigma, jitter_bound, threshold=0.0, offset=0.0,
               transfer=None, ui=UI, step=TIMING_STEP, chain=None):
    """Estimated log10 bit-error rate of one slicer from a statistical eye.

    At each timing offset u from the decided bit's age, a bit is wrong when
    Gaussian voltage noise of noise_sigma carries it across the threshold. The
    PRBS7 pattern gives the mean over its 127 bits, and the peak-distortion eye
    puts every one and zero at its worst. The timing offset is a Gaussian
    random jitter of jitter_sigma plus a bounded term anywhere within
    +-jitter_bound; the bound is taken at its worst. The worse of the two
    patterns is the estimate, and each log is floored at -30. Levels reach the
    decision node through the chain, the offset and the transfer, as in pd_eye.
    """
    time, pulse = pulse_table(time, pulse)
    age = finite_number(age, "age")
    noise_sigma = finite_number(noise_sigma, "noise sigma", low=0.0)
    if noise_sigma == 0:
        raise EstimateError("an error-rate estimate needs a noise sigma above zero")
    jitter_sigma = finite_number(jitter_sigma, "random jitter sigma", low=0.0)
    jitter_bound = finite_number(jitter_bound, "jitter bound", low=0.0)
    threshold = finite_number(threshold, "threshold")
    ui = finite_number(ui, "ui", low=1e-15)
    step = finite_number(step, "timing step", low=1e-18)
    if jitter_sigma > 0:
        step = min(step, jitter_sigma / 8)
    mapped = level_map(transfer, offset, chain)

    # Gaussian weights of the random jitter
    spread = int(np.ceil(JITTER_REACH * jitter_sigma / step))
    random = np.arange(-spread, spread + 1) * step
    weights = np.exp(-0.5 * (random / jitter_sigma) ** 2) if jitter_sigma > 0 else np.ones(1)
    weights /= weights.sum()

    # error probability at every offset that the jitter reaches
    bounded = int(np.ceil(jitter_bound / step))
    offsets = np.arange(-(bounded + spread), bounded + spread + 1) * step
    ages = age + offsets
    bits, levels = prbs7_levels(time, pulse, ages, ui)
    margins = bits[:, None] * (mapped(levels) - threshold)
    worst = peak_distortion(time, pulse, ages, ui)
    per_offset = {"peak distortion": 0.5 * (gaussian_tail((mapped(worst) - threshold) / noise_sigma)
                                            + gaussian_tail((threshold - mapped(-worst)) / noise_sigma)),
                  "prbs7": gaussian_tail(margins / noise_sigma).mean(axis=0)}

    # spread each by the random jitter and take the worst bounded offset
    rates = {}
    for name, values in per_offset.items():
        rates[name] = float(np.correlate(values, weights, mode="valid").max())
    set_by, rate = worst_rate(rates)
    return {"log10_ber": floored_log10(rate), "set_by": set_by,
            "log10_prbs7": floored_log10(rates["prbs7"]), "log10_pd": floored_log10(rates["peak distortion"])}
