import math

import numpy as np
from scipy.optimize import brentq

# search span for the loop's frequencies
LOWEST = 1e3
HIGHEST = 1e10


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


class Loop:
    """Charge-pump loop with the time amplifier ahead of the detector and a second-order passive filter.

    L(s) = A Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N, with the filter impedance
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))).
    """

    def __init__(self, gain, current, resistance, integral, pole, kvco, ratio):
        self.gain = _positive("time amplifier gain", gain)
        self.current = _positive("pump current", current)
        self.resistance = _positive("filter resistance", resistance)
        self.integral = _positive("integral capacitance", integral)
        self.pole = float(pole)
        if not math.isfinite(self.pole) or self.pole < 0:
            raise ValueError(f"pole capacitance must not be negative, not {pole!r}")
        self.kvco = _positive("oscillator gain", kvco)
        self.ratio = _positive("divide ratio", ratio)

    def impedance(self, s):
        total = self.integral + self.pole
        series = self.integral * self.pole / total
        return (1 + s * self.resistance * self.integral) / (s * total * (1 + s * self.resistance * series))

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        detector = self.gain * self.current / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco / s
        return detector * self.impedance(s) * oscillator / self.ratio

    def closed_loop(self, frequency):
        """Output phase over reference phase, divided by N: 1 at low frequency."""
        open_loop = self.open_loop(frequency)
        return open_loop / (1 + open_loop)

    def crossover(self):
        """Open-loop unity-gain frequency, Hz."""
        return _root(lambda f: np.log(abs(self.open_loop(f))), "open-loop gain")

    def phase_margin(self):
        return float(180 + np.degrees(np.angle(self.open_loop(self.crossover()))))

    def bandwidth(self):
        """Highest frequency where the closed loop falls through -3 dB, Hz."""
        level = 1 / math.sqrt(2)
        grid = np.logspace(math.log10(LOWEST), math.log10(HIGHEST), 4001)
        above = np.abs(self.closed_loop(grid)) >= level
        falling = np.flatnonzero(above[:-1] & ~above[1:])
        if falling.size == 0:
            raise ValueError("the closed loop never falls through -3 dB")
        index = falling[-1]
        return float(brentq(lambda f: abs(self.closed_loop(f)) - level, grid[index], grid[index + 1], xtol=1e-6))

    def peaking(self):
        """Largest closed-loop gain above its low-frequency value, dB."""
        grid = np.logspace(math.log10(LOWEST), math.log10(HIGHEST), 4001)
        magnitude = np.abs(self.closed_loop(grid))
        index = int(np.argmax(magnitude))
        if 0 < index < grid.size - 1:
            refined = np.logspace(math.log10(grid[index - 1]), math.log10(grid[index + 1]), 401)
            magnitude = np.abs(self.closed_loop(refined))
        return float(max(0.0, 20 * math.log10(magnitude.max())))


def _root(function, name):
    grid = np.logspace(math.log10(LOWEST), math.log10(HIGHEST), 401)
    values = np.array([function(f) for f in grid])
    change = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if change.size != 1:
        raise ValueError(f"the {name} crosses unity {change.size} times between {LOWEST:g} and {HIGHEST:g} Hz")
    index = change[0]
    return float(brentq(function, grid[index], grid[index + 1], xtol=1e-6))


def worst(figures):
    """Smallest and largest of a figure over divide ratios, with the ratio of each: {ratio: value}."""
    if not figures:
        raise ValueError("no figures to compare")
    for ratio, value in figures.items():
        if not math.isfinite(float(value)):
            raise ValueError(f"figure at N = {ratio} is {value!r}")
    low = min(figures, key=lambda ratio: figures[ratio])
    high = max(figures, key=lambda ratio: figures[ratio])
    return (low, float(figures[low])), (high, float(figures[high]))
