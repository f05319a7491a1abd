"""Parameters of the behavioural model from the responses of the block benches."""

import math

import numpy as np

from .measure import MeasureError, _array, _positive, _window

# open-loop form, as in model/saar_sense.va
OPEN_LOOP_PARAMETERS = ("a0", "fp1", "kx", "fn", "fp2")
FIT_FLOOR = 0.5
FIT_ITERATIONS = 200
FIT_TOLERANCE = 1e-10
FIT_RESIDUAL = 0.05


def open_loop(parameters, frequencies, load=None, rout=0.0):
    """Open-loop gain of the model at the frequencies, into the load impedance through rout.

    A = a0 (1 + kx / (1 + s / wn)) / ((1 + s / wp1) (1 + s / wp2)). The chopper
    path adds kx of the main path below the pole fn that the nested Miller
    capacitor sets, so the crossover of the two paths, the zero, is fn (1 + kx).
    """
    a0, fp1, kx, fn, fp2 = (parameters[name] for name in OPEN_LOOP_PARAMETERS)
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    gain = a0 * (1 + kx / (1 + s / (2 * math.pi * fn))) / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))
    if load is not None:
        load = np.asarray(load, dtype=complex)
        gain = gain * load / (load + rout)
    return gain


def first_guess(frequencies, gain):
    """Starting point of the fit read off the response by hand rules."""
    magnitude = np.abs(gain)
    product = magnitude * frequencies
    if not np.any(magnitude < 1) or magnitude[0] <= 10:
        raise MeasureError("the open-loop gain must start above 10 and fall below 1 within the sweep")
    unity = frequencies[int(np.argmax(magnitude < 1))]
    high = np.interp(math.log10(unity / 10), np.log10(frequencies), product)
    low = float(np.max(product[frequencies < unity / 10]))
    kx = max(low / high - 1, 0.01)
    middle = math.sqrt(low * high)
    above = (frequencies > frequencies[int(np.argmax(product))]) & (product < middle)
    crossing = frequencies[int(np.argmax(above))] if np.any(above) else unity / 30
    a0 = magnitude[0] / (1 + kx)
    return {"a0": a0, "fp1": high / a0, "kx": kx, "fn": crossing / math.sqrt(1 + kx), "fp2": 3 * unity}


def fit_open_loop(frequencies, gain, load=None, rout=0.0):
    """Least-squares fit of the model's open-loop form to a measured response.

    The residual is the complex logarithm of the ratio, so gain and phase
    count alike, over the sweep up to where the gain falls below FIT_FLOOR.
    Levenberg-Marquardt on the logarithms of the five parameters. Returns the
    parameters and the rms residual.
    """
    frequencies = _array("frequencies", frequencies)
    gain = _array("gain", gain, allow_complex=True).astype(complex)
    if len(frequencies) != len(gain) or len(frequencies) < 10:
        raise MeasureError("frequencies and gain need the same length of at least 10")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(gain == 0):
        raise MeasureError("the gain is zero at some frequency")
    load_all = None if load is None else np.broadcast_to(np.asarray(load, dtype=complex), gain.shape)

    guess = first_guess(frequencies, gain / (1 if load_all is None else load_all / (load_all + rout)))
    below = np.abs(gain) < FIT_FLOOR
    kept = np.arange(len(gain)) < (int(np.argmax(below)) if np.any(below) else len(gain))
    frequencies, gain = frequencies[kept], gain[kept]
    load_kept = None if load_all is None else load_all[kept]

    def residual(logs):
        parameters = dict(zip(OPEN_LOOP_PARAMETERS, np.exp(logs)))
        ratio = open_loop(parameters, frequencies, load_kept, rout) / gain
        phase = np.angle(ratio)
        return np.concatenate((np.log(np.abs(ratio)), phase))

    logs = np.log([guess[name] for name in OPEN_LOOP_PARAMETERS])
    error = residual(logs)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        jacobian = np.empty((len(error), len(logs)))
        for index in range(len(logs)):
            step = np.zeros(len(logs))
            step[index] = 1e-6
            with np.errstate(all="ignore"):
                jacobian[:, index] = (residual(logs + step) - error) / 1e-6
        if not np.all(np.isfinite(jacobian)):
            raise MeasureError("open-loop fit left the range of the form")
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            try:
                change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            except np.linalg.LinAlgError:
                raise MeasureError("open-loop fit has a singular system; the response does not fit the form") from None
            with np.errstate(all="ignore"):
                trial = residual(logs + change)
            if np.all(np.isfinite(trial)) and trial @ trial < error @ error:
                logs, error = logs + change, trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or np.max(np.abs(change)) < FIT_TOLERANCE:
            break
    rms = float(math.sqrt(error @ error / len(error)))
    if not math.isfinite(rms) or rms > FIT_RESIDUAL:
        raise MeasureError(f"open-loop fit leaves an rms residual of {rms:.3g}, more than {FIT_RESIDUAL}")
    return dict(zip(OPEN_LOOP_PARAMETERS, (float(value) for value in np.exp(logs)))), rms


def output_resistance(frequencies, impedance, load, frequency):
    """Output resistance of the opamp at one frequency, from the impedance seen with the load in parallel."""
    frequencies = _array("frequencies", frequencies)
    impedance = _array("impedance", impedance, allow_complex=True).astype(complex)
    load = np.broadcast_to(np.asarray(load, dtype=complex), impedance.shape)
    frequency = _positive("frequency", frequency)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the sweep")
    own = 1 / (1 / impedance - 1 / load)
    return float(np.interp(math.log10(frequency), np.log10(frequencies), np.abs(own)))


def switched_resistance(chopping, gate):
    """R_sc of the input chopper, which swaps each aux gate between the inputs twice a period."""
    return 1 / (2 * _positive("chopping frequency", chopping) * _positive("gate capacitance", gate))


def network_phase(frequency, r1, ratio, per_ohm):
    """Phase of the gain network around an ideal amplifier, each resistor a tee with per_ohm of capacitance at its middle."""
    omega = 2 * math.pi * frequency
    r2 = ratio * r1
    return math.atan(omega * per_ohm * r2 * r2 / 4) - math.atan(omega * per_ohm * r1 * r1 / 4)


def strip_capacitance(phase, frequency, r1, ratio):
    """Capacitance per ohm of the strips that gives the network's measured phase lead at one frequency.

    The phase rises with the capacitance up to a largest lead and falls after
    it, so the root is searched on the rising side only.
    """
    frequency = _positive("frequency", frequency)
    r1 = _positive("r1", r1)
    ratio = _positive("ratio", ratio)
    phase = _positive("phase", phase)
    if ratio <= 1:
        raise MeasureError(f"ratio {ratio} gives no phase lead")
    top = 4 / (2 * math.pi * frequency * r1 * r1 * ratio)
    if phase >= network_phase(frequency, r1, ratio, top):
        raise MeasureError(f"phase {phase:.4g} rad lies beyond the largest lead of the network")
    low, high = 0.0, top
    for _ in range(100):
        middle = (low + high) / 2
        if network_phase(frequency, r1, ratio, middle) < phase:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def noise_fit(frequencies, density):
    """White density and 1/f corner from a noise sweep, S = en^2 (1 + fc / f) fitted to S in least squares."""
    frequencies = _array("frequencies", frequencies)
    density = _array("density", density)
    if len(frequencies) != len(density) or len(frequencies) < 3:
        raise MeasureError("frequencies and density need the same length of at least 3")
    if np.any(frequencies <= 0) or np.any(density <= 0):
        raise MeasureError("frequencies and density must be positive")
    power = density ** 2
    basis = np.column_stack((np.ones(len(power)), 1 / frequencies)) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(len(power)), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError(f"noise does not fit a white floor with a 1/f rise (white {white:.3g}, 1/f {flicker:.3g})")
    return math.sqrt(white), flicker / white


def slope(t, y, start, stop):
    """Least-squares slope of y over [start, stop]."""
    times, values = _window(t, y, start, stop)
    if len(times) < 3:
        raise MeasureError(f"fewer than 3 points in [{start:.6g}, {stop:.6g}]")
    return float(np.polyfit(times - times[0], values, 1)[0])


def chopping_efficiency(chopped, static, step):
    """Transconductance of the chopped path against the static one.

    Each argument pair is the integrator's slope at +step and at -step, so
    that an offset of the path drops out of the difference. Both choppers
    stand in the same phase when static, so the two gains must have one sign.
    """
    step = _positive("step", step)
    static_gain = (static[0] - static[1]) / (2 * step)
    if static_gain == 0:
        raise MeasureError("the static path does not respond to the step")
    efficiency = (chopped[0] - chopped[1]) / (2 * step) / static_gain
    if not 0 < efficiency <= 1.5:
        raise MeasureError(f"chopped path gives {efficiency:.3g} of its static gain")
    return efficiency
