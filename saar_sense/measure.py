import cmath
import math
import numbers

import numpy as np

MIN_WINDOW_POINTS = 2
MIN_FIT_POINTS = 3
SAMPLES_PER_PERIOD = 64
WHOLE_PERIOD_TOLERANCE = 0.01

# ngspice prints time with 9 significant digits, so a window computed from
# start + count * period can overshoot the last printed point by rounding
EDGE_SLACK = 1e-9


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    def __init__(self, first, second, tolerance, message=None):
        super().__init__(message or (
            f"successive windows differ by {abs(second - first):.4g}, "
            f"tolerance {tolerance:.4g} (first {first:.9g}, second {second:.9g})"))
        self.first = first
        self.second = second
        self.tolerance = tolerance


def interval_mean(t, y, start, stop):
    """Time average of the piecewise-linear waveform over [start, stop].

    The trapezoid integral is exact for the linear segments, and the endpoints
    are interpolated rather than taken from the nearest sample.
    """
    times, values = _window(t, y, start, stop)
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (times[-1] - times[0]))


def period_mean(t, y, start, period, count):
    """Time average over exactly count whole periods from start."""
    period = _positive("period", period)
    count = _count(count)
    return interval_mean(t, y, start, start + count * period)


def peak_to_peak(t, y, start, stop):
    _, values = _window(t, y, start, stop)
    return float(np.max(values) - np.min(values))


def windows_agree(first, second, tolerance):
    first = _real("first", first)
    second = _real("second", second)
    tolerance = _real("tolerance", tolerance)
    if tolerance < 0:
        raise MeasureError(f"tolerance {tolerance} is negative")
    return abs(first - second) <= tolerance


def settled_mean(t, y, start, period, count, tolerance):
    """Mean of the second of two successive windows of count periods each.

    The second window starts where the first ends and must end within the
    data. NotSettled, carrying both means, is raised unless the two agree
    within tolerance.
    """
    period = _positive("period", period)
    count = _count(count)
    first = period_mean(t, y, start, period, count)
    second = period_mean(t, y, start + count * period, period, count)
    if not windows_agree(first, second, tolerance):
        raise NotSettled(first, second, tolerance)
    return second


def first_settled_mean(t, y, start, stop, period, count, tolerance):
    """Level held after a step, read from the first pair of windows that agree.

    Two successive windows of count periods each start at start and slide
    forward one period at a time. The first pair whose means agree within
    tolerance gives the level, the mean of the later window. Returns (level,
    start of the later window). NotSettled, carrying the means of the last pair
    tried, is raised when the later window would pass stop first.
    """
    start = _real("start", start)
    stop = _real("stop", stop)
    period = _positive("period", period)
    count = _count(count)
    periods = math.floor((stop - start) / period + 1e-6)
    if periods < 2 * count:
        raise MeasureError(f"[{start:.6g}, {stop:.6g}] is shorter than two windows of {count} periods")

    # each window mean is the mean of its whole periods, so every period is integrated once
    means = [period_mean(t, y, start + index * period, period, 1) for index in range(periods)]
    for index in range(periods - 2 * count + 1):
        first = math.fsum(means[index:index + count]) / count
        second = math.fsum(means[index + count:index + 2 * count]) / count
        if windows_agree(first, second, tolerance):
            return second, start + (index + count) * period
    raise NotSettled(first, second, tolerance)


def sine_fit(t, y, frequency, start, stop):
    """Fit y = offset + a sin(2 pi f t) + b cos(2 pi f t) + c (t - start).

    The window must hold a whole number of periods to within 1 % of a period.
    The waveform is resampled uniformly by linear interpolation, with at least
    64 points a period. The phase is referred to t = 0, so a sine delayed by a
    quarter period has phase -pi/2. Returns (amplitude, phase in radians,
    offset), where offset is the fitted level at start.
    """
    offset, phasor = _fundamental(t, y, frequency, start, stop)
    return abs(phasor), cmath.phase(phasor), offset


def gain_at(t, x, y, frequency, start, stop):
    """Complex ratio of the fitted fundamental of y to that of x."""
    _, input_phasor = _fundamental(t, x, frequency, start, stop)
    _, output_phasor = _fundamental(t, y, frequency, start, stop)
    if input_phasor == 0:
        raise MeasureError(f"input has no component at {frequency:g} Hz")
    return output_phasor / input_phasor


def tone_gains(t, x, y, frequencies, start, stop, highest):
    """Complex ratios of y to x at several tones fitted together.

    Both are fitted with an offset, a drift and every harmonic of the window
    up to highest, so that distortion products between the tones, which are
    harmonics of the window too, cannot leak into a tone through the drift
    term. Each tone must be a whole harmonic of the window.
    """
    t, x = _trace(t, x)
    _, y = _trace(t, y)
    times, _ = _window(t, x, start, stop)
    start, stop = times[0], times[-1]
    span = stop - start
    harmonics = [_whole_periods(frequency, span) for frequency in frequencies]
    count = round(_positive("highest", highest) * span)
    if count < max(harmonics):
        raise MeasureError(f"highest harmonic {count} lies below the highest tone's {max(harmonics)}")

    points = SAMPLES_PER_PERIOD * count
    grid = start + span * np.arange(points) / points
    columns = [np.ones(points), (grid - start) / span]
    for harmonic in range(1, count + 1):
        angle = 2 * math.pi * harmonic * (grid - start) / span
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    fits = [np.linalg.lstsq(basis, np.interp(grid, t, values), rcond=None)[0] for values in (x, y)]

    gains = []
    for frequency, harmonic in zip(frequencies, harmonics):
        index = 2 * harmonic
        tone_in = complex(fits[0][index], fits[0][index + 1])
        if abs(tone_in) == 0:
            raise MeasureError(f"input has no component at {frequency:g} Hz")
        gains.append(complex(fits[1][index], fits[1][index + 1]) / tone_in)
    return gains


def f3db(frequencies, magnitudes, reference):
    """Frequency where the magnitude first falls below reference / sqrt(2).

    The crossing is interpolated linearly in log frequency and in dB between
    the two bracketing points. Complex magnitudes are taken as their modulus.
    """
    frequencies = _array("frequencies", frequencies)
    magnitudes = np.abs(_array("magnitudes", magnitudes, allow_complex=True))
    if len(frequencies) != len(magnitudes) or len(frequencies) < 2:
        raise MeasureError("frequencies and magnitudes need the same length of at least 2")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(magnitudes <= 0):
        raise MeasureError("magnitudes must be positive (not dB)")
    threshold = _positive("reference", reference) / math.sqrt(2)

    below = magnitudes < threshold
    if below[0]:
        raise MeasureError(f"magnitude starts below {threshold:.4g} at {frequencies[0]:.4g} Hz")
    if not np.any(below):
        raise MeasureError(f"magnitude never falls below {threshold:.4g} up to {frequencies[-1]:.4g} Hz")

    after = int(np.argmax(below))
    before = after - 1
    level = 20 * np.log10(magnitudes[[before, after]])
    decade = np.log10(frequencies[[before, after]])
    fraction = (20 * math.log10(threshold) - level[0]) / (level[1] - level[0])
    return float(10 ** (decade[0] + fraction * (decade[1] - decade[0])))


def settling_time(t, y, final, tolerance, start):
    """Time from start until y enters final +- tolerance and stays there.

    The answer is the interpolated last crossing into the band, or 0 when y is
    already inside at start.
    """
    final = _real("final", final)
    tolerance = _positive("tolerance", tolerance)
    t, y = _trace(t, y)
    times, values = _window(t, y, start, t[-1])
    error = values - final

    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise MeasureError(f"y is {error[-1]:+.4g} from final at the last point, outside +-{tolerance:.4g}")
    if not np.any(outside):
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = math.copysign(tolerance, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - times[0])


def step_settling(t, y, step, stop, fraction, period, count, agreement, before):
    """Settling after a step at time step, from a hold that ends at stop.

    The final level is the mean of the last count periods before stop, and the
    count periods before them must agree with it within agreement, or
    NotSettled is raised. The band is fraction of the step from the level
    before, given as before. Returns (time from step to the last moment y lies
    outside the band, final level). A waveform still outside the band in the
    last window has not settled either.
    """
    step = _real("step", step)
    stop = _real("stop", stop)
    window = _count(count) * _positive("period", period)
    if not step < stop - 2 * window:
        raise MeasureError(f"hold from {step:.4g} to {stop:.4g} is shorter than two windows of {window:.4g}")
    final = settled_mean(t, y, stop - 2 * window, period, count, agreement)
    band = _positive("fraction", fraction) * abs(final - _real("before", before))
    if band == 0:
        raise MeasureError("the step is zero")
    return held_settling(t, y, step, stop, final, band, window), final


def held_settling(t, y, start, stop, final, band, window):
    """Time from start until y enters final +- band and stays there up to stop.

    NotSettled is raised when y is still outside the band within the last
    window before stop, the window over which final was read.
    """
    t, y = _trace(t, y)
    held = t <= stop + EDGE_SLACK
    elapsed = settling_time(t[held], y[held], final, band, start)
    if start + elapsed > stop - window:
        raise NotSettled(final, y[held][-1], band, f"still outside the band of {band:.4g} about {final:.9g} "
                         f"at {(start + elapsed) * 1e6:.4g} us, in the last window before {stop * 1e6:.4g} us")
    return elapsed


def linear_range(x, y, tolerance, middle, resolution):
    """Ends of the linear range of y against x from dc points in any order.

    A least-squares line is fitted through the points with x inside middle =
    (x_low, x_high). From the point nearest the centre of that window the
    points are walked down and up in x until |y - line| first exceeds
    tolerance, and the crossing is interpolated between that point and its
    inner neighbour, which must lie within resolution of it in x. Returns
    (low_y, high_y), the output itself (the line plus the tolerance, with the
    error's sign) at the low-x and at the high-x end, so an inverting channel
    gives low_y above high_y.
    """
    x = _array("x", x)
    y = _array("y", y)
    if x.shape != y.shape:
        raise MeasureError(f"x and y differ in length ({len(x)} and {len(y)})")
    tolerance = _positive("tolerance", tolerance)
    resolution = _positive("resolution", resolution)
    try:
        x_low, x_high = middle
    except (TypeError, ValueError):
        raise MeasureError(f"middle {middle!r} must be a pair (x_low, x_high)") from None
    x_low = _real("x_low", x_low)
    x_high = _real("x_high", x_high)
    if not x_low < x_high:
        raise MeasureError(f"middle window ({x_low}, {x_high}) is empty")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x holds a repeated value")

    inside = (x >= x_low) & (x <= x_high)
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise MeasureError(f"fewer than {MIN_FIT_POINTS} points in the middle window")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    error = y - (slope * x + intercept)
    if np.any(np.abs(error[inside]) > tolerance):
        worst_error = float(np.max(np.abs(error[inside])))
        raise MeasureError(f"error {worst_error:.4g} exceeds {tolerance:.4g} inside the middle window")

    centre = int(np.argmin(np.abs(x - (x_low + x_high) / 2)))
    ends = []
    for direction, points in ((-1, range(centre, -1, -1)), (1, range(centre, len(x)))):
        far = next((index for index in points if abs(error[index]) > tolerance), None)
        if far is None:
            raise MeasureError(f"y stays within {tolerance:.4g} of the line to the end of the points")
        near = far - direction
        if abs(x[far] - x[near]) > resolution:
            raise MeasureError(f"the end near x = {x[far]:.6g} lies between points {abs(x[far] - x[near]):.4g} apart, "
                               f"more than {resolution:.4g}")
        edge = math.copysign(tolerance, error[far])
        fraction = (edge - error[near]) / (error[far] - error[near])
        crossing = x[near] + fraction * (x[far] - x[near])
        ends.append(float(slope * crossing + intercept + edge))
    return tuple(ends)


def worst(values, key=abs):
    """The value with the largest key, the first one on a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    scores = [_real("key", key(value)) for value in values]
    return values[scores.index(max(scores))]


def _fundamental(t, y, frequency, start, stop):
    frequency = _positive("frequency", frequency)
    t, y = _trace(t, y)
    times, _ = _window(t, y, start, stop)
    start, stop = times[0], times[-1]

    whole = _whole_periods(frequency, stop - start)

    points = max(SAMPLES_PER_PERIOD * whole, len(times))
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, t, y)
    angle = 2 * math.pi * frequency * grid

    # drift is fitted per window length to keep the columns of similar scale
    basis = np.column_stack((np.ones(points), np.sin(angle), np.cos(angle),
                             (grid - start) / (stop - start)))
    (offset, in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(offset), complex(in_phase, quadrature)


def _whole_periods(frequency, span):
    periods = _positive("frequency", frequency) * span
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WHOLE_PERIOD_TOLERANCE:
        raise MeasureError(f"window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    return whole


def _window(t, y, start, stop):
    t, y = _trace(t, y)
    start = _real("start", start)
    stop = _real("stop", stop)
    if not start < stop:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] is empty")

    slack = EDGE_SLACK * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window [{start:.6g}, {stop:.6g}] is outside the data [{t[0]:.6g}, {t[-1]:.6g}]")
    start = max(start, t[0])
    stop = min(stop, t[-1])

    within = (t >= start) & (t <= stop)
    if np.count_nonzero(within) < MIN_WINDOW_POINTS:
        raise MeasureError(f"fewer than {MIN_WINDOW_POINTS} points in [{start:.6g}, {stop:.6g}]")

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return times, values


def _trace(t, y, increasing=True):
    t = _array("t", t)
    y = _array("y", y)
    if t.shape != y.shape:
        raise MeasureError(f"t and y differ in length ({len(t)} and {len(y)})")
    if len(t) < 2:
        raise MeasureError("at least 2 points are needed")
    if increasing and np.any(np.diff(t) <= 0):
        raise MeasureError("t must be strictly increasing")
    return t, y


def _array(name, values, allow_complex=False):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        if not allow_complex:
            raise MeasureError(f"{name} is complex")
    else:
        try:
            array = array.astype(float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise MeasureError(f"{name} {value:g} must be positive")
    return value


def _count(count):
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise MeasureError(f"count {count!r} must be a positive whole number")
    return int(count)
