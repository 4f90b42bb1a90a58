import math

import numpy as np
from scipy.optimize import brentq

# search span for the loop's frequencies
LOWEST = 1e3
HIGHEST = 1e10
# images of the sampled loop summed on each side; each falls as the cube of its order with C2
IMAGES = 400


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


def _delay(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number < 0:
        raise ValueError(f"{name} must not be negative, not {value!r}")
    return number


def loop_delays(values):
    """The pure delay (amplifier at zero input and divider) and the detector's sampling period of a parameter set."""
    missing = [name for name in ("ta_delay", "divider_delay", "reference_period") if name not in values]
    if missing:
        raise ValueError(f"the loop parameters lack {', '.join(missing)}")
    delay = _delay("amplifier delay", values["ta_delay"]) + _delay("divider delay", values["divider_delay"])
    return delay, _positive("reference period", values["reference_period"])


class Loop:
    """Charge-pump loop with the time amplifier ahead of the detector and a second-order passive filter.

    L(s) = A Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N * exp(-s delay), with the filter impedance
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))).
    delay is the amplifier's and the divider's. The detector samples the error once a reference period T and the
    pump gives its charge at once, so with T the loop is the sampled one, L_T(f) = sum over k of L(f + k / T),
    below half the reference frequency. Zero for both gives the continuous loop without delay.
    """

    def __init__(self, gain, current, resistance, integral, pole, kvco, ratio, delay, period):
        self.gain = _positive("time amplifier gain", gain)
        self.current = _positive("pump current", current)
        self.resistance = _positive("filter resistance", resistance)
        self.integral = _positive("integral capacitance", integral)
        self.pole = float(pole)
        if not math.isfinite(self.pole) or self.pole < 0:
            raise ValueError(f"pole capacitance must not be negative, not {pole!r}")
        self.kvco = _positive("oscillator gain", kvco)
        self.ratio = _positive("divide ratio", ratio)
        self.delay = _delay("loop delay", delay)
        self.period = _delay("sampling period", period)

    def highest(self):
        return min(HIGHEST, 0.5 / self.period) if self.period else HIGHEST

    def impedance(self, s):
        total = self.integral + self.pole
        series = self.integral * self.pole / total
        return (1 + s * self.resistance * self.integral) / (s * total * (1 + s * self.resistance * series))

    def continuous(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        detector = self.gain * self.current / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco / s
        return detector * self.impedance(s) * oscillator / self.ratio * np.exp(-s * self.delay)

    def open_loop(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if not self.period:
            return self.continuous(frequency)
        if np.any(frequency > 0.5 / self.period * (1 + 1e-9)):
            raise ValueError(f"the sampled loop is defined up to half of {1 / self.period:g} Hz")
        images = np.arange(-IMAGES, IMAGES + 1) / self.period
        flat = frequency.reshape(-1)
        total = np.array([self.continuous(value + images).sum() for value in flat])
        return total.reshape(frequency.shape) if frequency.ndim else complex(total[0])

    def phase(self, frequency):
        """Open-loop phase in degrees, unwrapped: the continuous loop's angle less 360 f times the delay, and the
        sampling's turn of the sampled loop against it."""
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        series = self.integral * self.pole / (self.integral + self.pole)
        zero, pole = np.arctan(omega * self.resistance * self.integral), np.arctan(omega * self.resistance * series)
        phase = -180 + np.degrees(zero - pole) - 360 * frequency * self.delay
        if self.period:
            phase = phase + np.degrees(np.angle(self.open_loop(frequency) / self.continuous(frequency)))
        return phase

    def closed_loop(self, frequency):
        """Output phase over reference phase, divided by N: 1 at low frequency."""
        open_loop = self.open_loop(frequency)
        return open_loop / (1 + open_loop)

    def crossover(self):
        """Open-loop unity-gain frequency, Hz."""
        return _root(lambda f: np.log(abs(self.open_loop(f))), "open-loop gain", self.highest())

    def phase_margin(self):
        return float(180 + self.phase(self.crossover()))

    def bandwidth(self):
        """Highest frequency where the closed loop falls through -3 dB, Hz."""
        level = 1 / math.sqrt(2)
        grid = np.logspace(math.log10(LOWEST), math.log10(self.highest()), 4001)
        above = np.abs(self.closed_loop(grid)) >= level
        falling = np.flatnonzero(above[:-1] & ~above[1:])
        if falling.size == 0:
            raise ValueError("the closed loop never falls through -3 dB")
        index = falling[-1]
        return float(brentq(lambda f: abs(self.closed_loop(f)) - level, grid[index], grid[index + 1], xtol=1e-6))

    def peaking(self):
        """Largest closed-loop gain above its low-frequency value, dB."""
        grid = np.logspace(math.log10(LOWEST), math.log10(self.highest()), 4001)
        magnitude = np.abs(self.closed_loop(grid))
        index = int(np.argmax(magnitude))
        if 0 < index < grid.size - 1:
            refined = np.logspace(math.log10(grid[index - 1]), math.log10(grid[index + 1]), 401)
            magnitude = np.abs(self.closed_loop(refined))
        return float(max(0.0, 20 * math.log10(magnitude.max())))


def _root(function, name, highest=HIGHEST):
    grid = np.logspace(math.log10(LOWEST), math.log10(highest), 401)
    values = np.array([function(f) for f in grid])
    change = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if change.size != 1:
        raise ValueError(f"the {name} crosses unity {change.size} times between {LOWEST:g} and {highest:g} Hz")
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
