"""Model parameter fits"""

import math

import numpy as np


class FitError(Exception):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds no data or a value that is not finite")
    return values


def one_pole(frequency, magnitude):
    """Low-frequency value and -3 dB frequency of a magnitude response."""
    frequency = _finite("frequency", frequency)
    magnitude = _finite("magnitude", magnitude)
    if frequency.shape != magnitude.shape or frequency.size < 3:
        raise FitError("frequency and magnitude must be equal columns of three points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequency must be positive and rise on every point")
    if magnitude[0] <= 0:
        raise FitError("the response is zero at the lowest frequency")

    # Interpolate the first fall through 1/sqrt(2) on a log axis
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise FitError(f"the response never falls 3 dB below {magnitude[0]:.6g} up to {frequency[-1]:.6g} Hz")
    index = below[0]
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    pole = math.exp(low + share * (high - low))

    # Refuse a sweep that starts too near the pole to give the low-frequency value
    if pole < 10 * frequency[0]:
        raise FitError(f"the pole at {pole:.6g} Hz lies within a decade of the sweep start")
    return float(magnitude[0]), float(pole)


def cubic(amplitudes, fundamentals):
    """gm and g3 of i = gm v - g3 v^3 + g5 v^5 from the fundamental at several drive amplitudes.

    The fundamental of that law is gm A - 0.75 g3 A^3 + 0.625 g5 A^5, so
    fundamental/A is a parabola in A^2. The fifth-order term is fitted so that it
    does not bias g3 at the largest levels, and is then dropped.
    """
    amplitudes = _finite("amplitudes", amplitudes)
    fundamentals = _finite("fundamentals", fundamentals)
    if amplitudes.shape != fundamentals.shape or amplitudes.size < 4:
        raise FitError("the fit needs four levels or more, one fundamental each")
    if np.any(amplitudes <= 0) or np.unique(amplitudes).size != amplitudes.size:
        raise FitError("drive amplitudes must be positive and distinct")
    _, slope, intercept = np.polyfit(amplitudes ** 2, fundamentals / amplitudes, 2)
    return float(intercept), float(-slope / 0.75)


def gm_law(gm, i_max, limit, drive, g3=0.0):
    """Gm stage current of the model at a drive voltage, as model/moomix_model.sv computes it."""
    drive = np.asarray(drive, dtype=float)
    current = i_max * np.tanh(gm * drive / i_max) if i_max > 0 else drive * (gm - g3 * drive ** 2)
    if limit > 0:
        current = current / (1 + (current / limit) ** 4) ** 0.25
    return current


def law_compression_db(gm, i_max, limit, amplitude, g3=0.0, points=1024):
    """Fundamental of the law's current against gm times the drive amplitude, in dB."""
    phase = 2 * np.pi * np.arange(points) / points
    fundamental = 2 * np.mean(gm_law(gm, i_max, limit, amplitude * np.cos(phase), g3) * np.cos(phase))
    return 20 * math.log10(fundamental / (gm * amplitude))


def one_db_drive(amplitudes, fundamentals, drop=1.0):
    """Drive amplitude at which the fundamental falls drop dB below its share at the smallest drive.

    The crossing is interpolated in dB against the drive in dB. A curve that never
    falls that far gives None.
    """
    amplitudes = _finite("amplitudes", amplitudes)
    fundamentals = _finite("fundamentals", fundamentals)
    if amplitudes.shape != fundamentals.shape or amplitudes.size < 2:
        raise FitError("the compression needs two levels or more, one fundamental each")
    if np.any(amplitudes <= 0) or np.any(fundamentals <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise FitError("drive amplitudes must be positive and rise, and every fundamental positive")
    share = fundamentals / amplitudes
    loss = 20 * np.log10(share / share[0])
    past = np.nonzero(loss <= -drop)[0]
    if past.size == 0:
        return None
    index = past[0]
    low, high = 20 * np.log10(amplitudes[index - 1:index + 1])
    fraction = (loss[index - 1] + drop) / (loss[index - 1] - loss[index])
    return float(10 ** ((low + fraction * (high - low)) / 20))


def current_limit(gm, i_max, drive, g3=0.0, drop=1.0):
    """Limit current at which the law compresses drop dB at the drive amplitude, or 0 when none is needed.

    The tanh alone sets the third-order term, and the limit adds the sharper
    compression that the tanh misses. A tanh that already compresses drop dB
    there needs no limit.
    """
    if not (gm > 0 and drive > 0 and i_max >= 0):
        raise FitError("gm and the drive must be positive and i_max not negative")
    if law_compression_db(gm, i_max, 0.0, drive, g3) <= -drop:
        return 0.0

    # Bisect on a log scale, the compression easing as the limit rises
    low, high = math.log(1e-3 * gm * drive), math.log(1e3 * gm * drive)
    for _ in range(100):
        middle = (low + high) / 2
        if law_compression_db(gm, i_max, math.exp(middle), drive, g3) < -drop:
            low = middle
        else:
            high = middle
    return float(math.exp((low + high) / 2))


def settling(time, signals, enable, final_start, levels=(0.99, 0.01)):
    """Delay and time constant of 1 - exp(-(t - enable - delay)/tau) through the slowest signal.

    Each signal is taken relative to its mean from final_start to the end, and
    the error is the largest of them. The exponential starts where the error last
    falls below the first level (the start of the rise) and falls by the ratio of
    the levels until the error last falls below the second, so at both points it
    is behind the circuit, never ahead of it.
    """
    time = _finite("time", time)
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise on every point")
    if not time[0] <= enable < final_start < time[-1]:
        raise FitError("enable and the final window must lie inside the data, in that order")
    first, second = levels
    if not 0 < second < first < 1:
        raise FitError(f"levels {levels} must fall between 0 and 1, the first above the second")
    final = time >= final_start
    error = np.zeros_like(time)
    for name, values in signals.items():
        values = _finite(name, values)
        if values.shape != time.shape:
            raise FitError(f"{name} is not a column of the time axis")
        settled = float(np.mean(values[final]))
        if settled == 0:
            raise FitError(f"{name} settles at zero")
        error = np.maximum(error, np.abs(values / settled - 1))

    def last_crossing(level):
        above = np.nonzero(error[~final] > level)[0]
        if above.size == 0:
            raise FitError(f"the error is never above {level:g} before the final window")
        index = above[-1]
        if index + 1 >= np.count_nonzero(~final):
            raise FitError(f"the error is still above {level:g} at the final window")
        share = (error[index] - level) / (error[index] - error[index + 1])
        return time[index] + share * (time[index + 1] - time[index])

    rise = last_crossing(first)
    settled = last_crossing(second)
    if rise < enable or settled <= rise:
        raise FitError(f"crossings at {rise:.6g} s and {settled:.6g} s do not follow the enable at {enable:.6g} s")
    return float(rise - enable), float((settled - rise) / math.log(first / second))
