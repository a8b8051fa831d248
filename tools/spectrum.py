"""Tones of a non-uniform transient"""

import itertools
import math
from typing import NamedTuple

import numpy as np

FLOOR_BINS = 32
FLOOR_MARGIN_DB = 20.0
MAX_POINTS = 1 << 23


class SpectrumError(Exception):
    pass


class Tone(NamedTuple):
    frequency: float
    amplitude: float
    phase: float
    floor: float

    @property
    def margin_db(self):
        if self.floor == 0:
            return math.inf
        return 20 * math.log10(self.amplitude / self.floor) if self.amplitude > 0 else -math.inf


def base_frequency(frequencies):
    """Greatest common divisor of the tones, in whole hertz."""
    divisor = 0
    for frequency in frequencies:
        whole = round(abs(frequency))
        if whole == 0 or abs(abs(frequency) - whole) > 1e-3:
            raise SpectrumError(f"tone {frequency!r} Hz is not a whole, non-zero number of hertz")
        divisor = math.gcd(divisor, whole)
    if divisor == 0:
        raise SpectrumError("no tones given for the base frequency")
    return float(divisor)


def products(tones, carriers=(), order=3, limit=None):
    """Frequencies of every mixing product of the tones up to the given order.

    Carriers (the LO) enter with every harmonic up to the limit, because a
    switching mixer produces all of them at full strength.
    """
    tones = [abs(tone) for tone in tones]
    carriers = [abs(carrier) for carrier in carriers]
    if limit is None:
        limit = (order + 1) * max(tones + carriers)
    found = set()
    for weights in itertools.product(range(-order, order + 1), repeat=len(tones)):
        if sum(abs(weight) for weight in weights) > order:
            continue
        offset = sum(weight * tone for weight, tone in zip(weights, tones))
        ranges = [range(-int(limit // c) - order, int(limit // c) + order + 1) for c in carriers]
        for harmonics in itertools.product(*ranges):
            frequency = abs(offset + sum(h * c for h, c in zip(harmonics, carriers)))
            if frequency <= limit:
                found.add(round(frequency, 3))
    return sorted(found)


class Spectrum:
    """FFT of a transient resampled over whole periods of a base frequency.

    Phases are those of a cosine referred to the start of the window.
    """

    def __init__(self, time, values, base, start, stop, points=None):
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
        if base <= 0:
            raise SpectrumError(f"base frequency {base} Hz is not positive")
        if stop <= start:
            raise SpectrumError(f"window {start:.6g} s to {stop:.6g} s is empty")
        period = 1.0 / base

        # Fit whole base periods into the window
        periods = math.floor((stop - start) / period * (1 + 1e-9))
        if periods < 1:
            raise SpectrumError(
                f"window {start:.6g} s to {stop:.6g} s is shorter than one base period "
                f"({period:.6g} s at {base:.6g} Hz)"
            )
        end = start + periods * period
        slack = 1e-9 * (end - start)
        if start < time[0] - slack or end > time[-1] + slack:
            raise SpectrumError(
                f"window {start:.6g} s to {end:.6g} s lies outside the data "
                f"({time[0]:.6g} s to {time[-1]:.6g} s)"
            )

        # Size the uniform grid finer than the simulator's steps
        if points is None:
            inside = int(np.count_nonzero((time >= start) & (time <= end)))
            points = _fast_length(max(2 * inside, 1024))
            if points > MAX_POINTS:
                points = MAX_POINTS
        self.points = points
        self.periods = periods
        self.base = base
        self.start = start
        self.stop = end
        self.resolution = base / periods
        self.nyquist = 0.5 * points * self.resolution

        # Resample and transform
        grid = start + (end - start) * np.arange(points) / points
        uniform = np.interp(grid, time, values)
        bins = np.fft.rfft(uniform) / points
        bins[1:] *= 2
        self.bins = bins

    def index(self, frequency):
        if frequency <= 0:
            raise SpectrumError(f"tone frequency {frequency:.9g} Hz is not positive")
        position = frequency / self.resolution
        index = round(position)
        if abs(position - index) > 1e-6 * max(1.0, position):
            raise SpectrumError(
                f"{frequency:.9g} Hz is not a multiple of the {self.resolution:.9g} Hz bin spacing"
            )
        if index >= len(self.bins) - 1:
            raise SpectrumError(f"{frequency:.9g} Hz lies above the resampled band")
        return index

    def floor(self, frequency, expected=()):
        """Median bin amplitude of the nearest bins that hold no expected product."""
        target = self.index(frequency)
        taken = {0, target}
        for product in expected:
            position = round(product / self.resolution)
            if position < len(self.bins):
                taken.add(position)
        chosen = []
        for distance in range(1, len(self.bins)):
            for candidate in (target - distance, target + distance):
                if 0 < candidate < len(self.bins) - 1 and candidate not in taken:
                    chosen.append(candidate)
            if len(chosen) >= FLOOR_BINS:
                break
        if len(chosen) < FLOOR_BINS // 4:
            raise SpectrumError(f"too few free bins near {frequency:.9g} Hz to estimate the floor")
        return float(np.median(np.abs(self.bins[chosen[:FLOOR_BINS]])))

    def tone(self, frequency, expected=(), margin_db=FLOOR_MARGIN_DB):
        """Amplitude and phase at a frequency, refused when too close to the floor."""
        index = self.index(frequency)
        value = self.bins[index]
        tone = Tone(frequency, float(abs(value)), float(np.angle(value)), self.floor(frequency, expected))
        if not tone.margin_db > margin_db:
            raise SpectrumError(
                f"tone at {frequency:.9g} Hz ({tone.amplitude:.3g}) is {tone.margin_db:.1f} dB "
                f"above the numerical floor ({tone.floor:.3g}); {margin_db:g} dB is needed"
            )
        return tone


def _fast_length(size):
    """Smallest product of 2, 3 and 5 not below size."""
    best = 1 << max(0, (size - 1).bit_length())
    power5 = 1
    while power5 < best:
        power35 = power5
        while power35 < best:
            value = power35
            while value < size:
                value *= 2
            best = min(best, value)
            power35 *= 3
        power5 *= 5
    return best
