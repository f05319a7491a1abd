import math
import numbers
from dataclasses import dataclass
from typing import Callable, Sequence

CODES = range(32)
MIDDLE = 16
STEP_PCT = 0.1935
TARGET_GAIN = 20.0

LOW_INPUT = 0.005
HIGH_INPUT = 0.025

# readings the tester accepts: the budgeted linear range at 1.62 V, wider than
# the 0.4 to 1.4 V that the channel must reach, since +25 mV at a gain of 20.6 reads 1.415 V
OUTPUT_LOW = 0.2
OUTPUT_HIGH = 1.5
GAIN_LOW = 18.0
GAIN_HIGH = 22.0

# expected noise of one reading
# .noise estimate at 1 kHz with the choppers static, from signoff sim signoff/saar_sense.toml noise --corner tt_1v80_27
INPUT_NOISE_DENSITY = 76.489e-9
NOISE_GAIN = 21
READING_SECONDS = 1e-3
SPREAD_LIMIT = 4.0

# gain error allowed after trim
TRIMMED_ERROR_PCT = 0.3

Reading = Sequence[float]


class TrimError(ValueError):
    pass


def reading_noise(input_density, seconds, noise_gain=NOISE_GAIN):
    """Expected noise in volts of one reading averaged over seconds.

    input_density is the input-referred noise density in V/rtHz. Samples
    closer together than the channel's time constant are correlated, so the
    noise follows the output density over the length of the average,
    e_out / sqrt(2 T), and not the number of samples.
    """
    return input_density * noise_gain / math.sqrt(2 * seconds)


DEFAULT_NOISE = reading_noise(INPUT_NOISE_DENSITY, READING_SECONDS)


@dataclass(frozen=True)
class TrimResult:
    code: int
    gain: float
    residual_pct: float
    readings: dict[int, tuple[Reading, Reading]]
    gains: dict[int, float]


def gain_from(v5_repeats, v25_repeats, noise=DEFAULT_NOISE):
    """Gain from the readings at +5 mV and +25 mV, using the mean of each.

    The channel offset cancels in the difference. A missing or garbled reading,
    an output outside the linear range, repeats that spread by more than
    SPREAD_LIMIT times noise, V25 not above V5, or a gain outside GAIN_LOW to
    GAIN_HIGH raise TrimError.
    """
    if isinstance(noise, bool) or not isinstance(noise, numbers.Real) \
            or not (math.isfinite(noise) and noise > 0):
        raise TrimError(f"noise {noise!r} must be a positive number of volts")
    low = _reading_mean("V5", v5_repeats, noise)
    high = _reading_mean("V25", v25_repeats, noise)
    if not high > low:
        raise TrimError(f"V25 {high:.6f} V is not above V5 {low:.6f} V")
    gain = (high - low) / (HIGH_INPUT - LOW_INPUT)
    if not GAIN_LOW <= gain <= GAIN_HIGH:
        raise TrimError(f"gain {gain:.4f} is outside {GAIN_LOW:g} to {GAIN_HIGH:g}")
    return gain


def error_pct(v5, v25, noise=DEFAULT_NOISE):
    """Gain error in % of the target from one pair of readings."""
    return _error_pct(gain_from(v5, v25, noise))


def nearest_code(gains):
    """The code whose gain is nearest the target, the lower code on a tie."""
    if not gains:
        raise TrimError("no gains to choose from")
    return min(gains, key=lambda code: (abs(gains[code] - TARGET_GAIN), code))


def candidates(middle_gain):
    """Codes read after the middle one: the predicted code and its neighbours within 0 to 31, in rising order."""
    correction = TARGET_GAIN / middle_gain - 1
    predicted = MIDDLE + round(correction / (STEP_PCT / 100))
    predicted = min(max(predicted, CODES[0]), CODES[-1])
    return [code for code in (predicted - 1, predicted, predicted + 1) if code in CODES]


def trim_code(read: Callable[[int], tuple[Reading, Reading]], noise=DEFAULT_NOISE):
    """Production gain trim at 27 C and 1.8 V.

    read(code) sets GAIN[4:0] to code and returns (v5_repeats, v25_repeats).
    The middle code is read and the code that corrects its gain error is
    predicted. The predicted code and its neighbours within 0 to 31 are read,
    each code once, and the one with the gain nearest 20.0 is kept. On an
    exact tie the lower code is kept. Any refused reading raises TrimError,
    so no code is returned for a part that cannot be measured. A kept code
    that still leaves more than TRIMMED_ERROR_PCT of gain error raises
    TrimError as well, because the prediction clamps at codes 0 and 31 and
    would otherwise return an end code for a part outside the trim span.
    """
    readings = {}
    gains = {}

    def measure(code):
        if code not in gains:
            pair = read(code)
            try:
                v5_repeats, v25_repeats = pair
            except (TypeError, ValueError):
                raise TrimError(f"code {code}: no reading pair (V5, V25)") from None
            try:
                gains[code] = gain_from(v5_repeats, v25_repeats, noise)
            except TrimError as error:
                raise TrimError(f"code {code}: {error}") from None
            readings[code] = (v5_repeats, v25_repeats)
        return gains[code]

    neighbours = candidates(measure(MIDDLE))
    for code in neighbours:
        measure(code)
    best = nearest_code({code: gains[code] for code in neighbours})
    residual = _error_pct(gains[best])
    if not abs(residual) <= TRIMMED_ERROR_PCT:
        raise TrimError(
            f"code {best}: gain {gains[best]:.4f} leaves {residual:+.3f} % of gain error, "
            f"above {TRIMMED_ERROR_PCT:g} % after trim")
    return TrimResult(best, gains[best], residual, readings, gains)


def _error_pct(gain):
    return 100 * (gain / TARGET_GAIN - 1)


def _reading_mean(label, repeats, noise):
    if repeats is None or isinstance(repeats, (str, bytes)):
        raise TrimError(f"{label} reading is missing")
    try:
        values = list(repeats)
    except TypeError:
        raise TrimError(f"{label} reading {repeats!r} is not a list of repeats") from None
    if not values:
        raise TrimError(f"{label} reading is empty")

    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"{label} repeat {value!r} is not a number")
        if not math.isfinite(value):
            raise TrimError(f"{label} repeat {value!r} is not finite")
        if not OUTPUT_LOW <= value <= OUTPUT_HIGH:
            raise TrimError(
                f"{label} repeat {value:.6f} V is outside {OUTPUT_LOW:g} to {OUTPUT_HIGH:g} V")

    spread = max(values) - min(values)
    if spread > SPREAD_LIMIT * noise:
        raise TrimError(
            f"{label} repeats spread {spread * 1e6:.1f} uV, above {SPREAD_LIMIT:g} x {noise * 1e6:.2f} uV")
    return math.fsum(values) / len(values)
