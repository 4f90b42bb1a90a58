import io
import os
import re
import sys
from pathlib import Path

import numpy as np

# a point that lies on a window edge up to rounding stays inside
EDGE_SLACK = 1e-9


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} holds something that is not a number") from error
    if array.ndim != 1:
        raise ValueError(f"{name} is not a one-dimensional array")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or an infinite value")
    return array


def _pair(first_name, first, second_name, second, minimum=1):
    first = _array(first_name, first, minimum)
    second = _array(second_name, second, minimum)
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} values and {second_name} {second.size}")
    return first, second


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} is NaN or infinite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, not {number}")
    return number


def _waveform(t, v):
    t, v = _pair("t", t, "v", v, minimum=2)
    if np.any(np.diff(t) < 0):
        raise ValueError("t goes backwards")
    return t, v


def _edges(name, edges, minimum=1):
    return np.sort(_array(name, edges, minimum))


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            text = handle.read().rstrip()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not text:
        raise ValueError(f"{path} is empty")
    header, _, body = text.partition("\n")

    names = header.split()
    if not names:
        raise ValueError(f"{path} has no vector names on its first line")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path} starts with numbers, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} names a vector twice (set wr_singlescale, real vectors only)")
    if not body:
        raise ValueError(f"{path} has no data rows")
    if re.search(r"^[ \t]*$", body, re.MULTILINE):
        raise ValueError(f"{path} has a blank line among its data rows")

    try:
        table = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} has a data row that does not parse: {error}") from error
    if table.shape[1] != len(names):
        raise ValueError(f"{path} has {table.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or an infinite value")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level upward (rise) or downward (fall)."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_in_windows(times, starts, width):
    """For each window [start, start + width), the first time inside it, or NaN."""
    times = _edges("times", times)
    starts = _array("starts", starts)
    width = _number("width", width, positive=True)
    index = np.searchsorted(times, starts, side="left")
    inside = index < times.size
    first = np.full(starts.size, np.nan)
    first[inside] = times[index[inside]]
    first[~(first < starts + width)] = np.nan
    return first


def _slope(x, y):
    if x.size < 3:
        raise ValueError(f"a slope needs at least 3 points, the span holds {x.size}")
    spread = x - x.mean()
    variance = np.dot(spread, spread)
    if variance == 0:
        raise ValueError("a slope needs inputs that differ")
    return np.dot(spread, y - y.mean()) / variance


def _side_range(side, x, y, gain, span, tolerance, slack):
    outer_edges = np.unique(x[x >= span - slack])
    if outer_edges.size == 0:
        raise ValueError(f"the {side} input reaches {x.max(initial=0.0):.4g} s, short of one span of {span:.4g} s")
    reached = 0.0
    for outer in outer_edges:
        inside = (x >= outer - span - slack) & (x <= outer + slack)
        if abs(_slope(x[inside], y[inside]) - gain) > tolerance * abs(gain):
            return reached
        reached = outer
    return reached


def gain_and_range(delta_in, delta_out, center=20e-12, span=40e-12, tolerance=0.10, slack=None):
    """Time gain around zero and the input half-range over which span-wide slopes stay within tolerance of it.
    Each span takes its points with slack of room on both sides, for inputs on a grid that the solver scatters."""
    delta_in, delta_out = _pair("delta_in", delta_in, "delta_out", delta_out, minimum=3)
    center = _number("center", center, positive=True)
    span = _number("span", span, positive=True)
    tolerance = _number("tolerance", tolerance, positive=True)
    slack = EDGE_SLACK * span if slack is None else _number("slack", slack, positive=True)
    if slack >= span / 2:
        raise ValueError(f"slack {slack} is not below half the span {span}")

    middle = np.abs(delta_in) <= center * (1 + EDGE_SLACK)
    gain = _slope(delta_in[middle], delta_out[middle])

    # the negative side is mirrored in both axes, which keeps its slopes
    positive = _side_range("positive", delta_in, delta_out, gain, span, tolerance, slack)
    negative = _side_range("negative", -delta_in, -delta_out, gain, span, tolerance, slack)
    return float(gain), float(min(positive, negative))


def saturation_ok(delta_in, delta_out, low=200e-12, high=2e-9, points=(), slack=0.0):
    """True when every input of magnitude low to high gives an output of its own sign.
    Each of points must lie between low and high and be met by exactly one input within slack."""
    delta_in, delta_out = _pair("delta_in", delta_in, "delta_out", delta_out)
    low = _number("low", low, positive=True)
    high = _number("high", high, positive=True)
    if high <= low:
        raise ValueError(f"high {high} is not above low {low}")
    slack = _number("slack", slack)
    if slack < 0:
        raise ValueError(f"slack {slack} is negative")
    band = (np.abs(delta_in) >= low) & (np.abs(delta_in) <= high)
    if not np.any(band & (delta_in > 0)) or not np.any(band & (delta_in < 0)):
        raise ValueError("saturation needs inputs of both signs between low and high")
    for point in _array("points", points, minimum=0):
        if not low <= abs(point) <= high:
            raise ValueError(f"the point {point:.4g} s lies outside {low:.4g} to {high:.4g} s")
        met = np.count_nonzero(np.abs(delta_in - point) <= slack)
        if met != 1:
            raise ValueError(f"{met} inputs within {slack:.4g} s of the point {point:.4g} s, one needed")
    return bool(np.all(np.sign(delta_out[band]) == np.sign(delta_in[band])))


def _nearest(edges, others):
    after = np.searchsorted(others, edges)
    late = others[np.minimum(after, others.size - 1)] - edges
    early = others[np.maximum(after - 1, 0)] - edges
    return np.where(np.abs(late) < np.abs(early), late, early)


def phase_errors(ref_edges, div_edges):
    """For each reference edge, the nearest divided edge minus it (positive when the divided edge lags)."""
    ref_edges = _edges("ref_edges", ref_edges, minimum=2)
    div_edges = _edges("div_edges", div_edges, minimum=2)
    return _nearest(ref_edges, div_edges)


def locked(ref_edges, div_edges, vctrl_t, vctrl_v, cycles=20, window=100e-12, drift=1e-3):
    """True when each of the last cycles reference edges has a divided edge within window, no other divided edge
    falls among them, and vctrl sampled at them moves less than drift a cycle on average."""
    ref_edges = _edges("ref_edges", ref_edges)
    div_edges = _edges("div_edges", div_edges)
    vctrl_t, vctrl_v = _waveform(vctrl_t, vctrl_v)
    if not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    window = _number("window", window, positive=True)
    drift = _number("drift", drift, positive=True)
    if ref_edges.size < cycles + 1:
        raise ValueError(f"{ref_edges.size} reference edges, at least {cycles + 1} needed")
    last = ref_edges[-cycles:]
    if last[0] < vctrl_t[0] or last[-1] > vctrl_t[-1]:
        raise ValueError("vctrl does not span the last reference edges")

    # divided edges count from halfway before the first of these reference edges to halfway after the last
    begin = (ref_edges[-cycles - 1] + last[0]) / 2
    end = last[-1] + (last[-1] - last[-2]) / 2
    near = div_edges[(div_edges >= begin) & (div_edges < end)]
    paired = np.abs(_nearest(last, div_edges)) <= window
    stray = np.abs(_nearest(near, last)) > window
    samples = np.interp(last, vctrl_t, vctrl_v)
    still = np.mean(np.abs(np.diff(samples))) < drift
    return bool(np.all(paired) and not np.any(stray) and still)


def average_power(t, current, vdd, start, stop):
    """vdd times the trapezoid time average of the supply current over [start, stop]."""
    t, current = _waveform(t, current)
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"stop {stop} is not after start {start}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the data, {t[0]} to {t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(vdd * charge / (stop - start))


def cycle_counts(osc_edges, ref_edges):
    """The number of oscillator edges in each reference interval [ref_k, ref_k+1)."""
    osc_edges = _edges("osc_edges", osc_edges)
    ref_edges = _edges("ref_edges", ref_edges, minimum=2)
    return np.diff(np.searchsorted(osc_edges, ref_edges, side="left")).astype(int)


def correction_ok(errors, charges, floor, null=0.0):
    """True when every cycle with an error beyond floor of the null has a charge of the sign of its error about the
    null, and one such cycle exists."""
    errors, charges = _pair("errors", errors, "charges", charges)
    floor = _number("floor", floor)
    null = _number("null", null)
    if floor < 0:
        raise ValueError(f"floor must not be negative, not {floor}")
    large = np.abs(errors - null) > floor
    return bool(np.any(large) and np.all(np.sign(charges[large]) == np.sign(errors[large] - null)))


def correction_null(errors, charges):
    """The error at which a least-squares line of charge against error crosses zero, and the line's slope."""
    errors, charges = _pair("errors", errors, "charges", charges, minimum=3)
    if np.ptp(errors) <= 0:
        raise ValueError("the errors do not spread, so no line fits them")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope == 0:
        raise ValueError("the charge does not follow the error")
    return float(-intercept / slope), float(slope)


def _tail_sum(tail, cycles, tau):
    """Least-squares final value and amplitude for one time constant, and the sum of squared residuals."""
    basis = np.column_stack((np.ones_like(cycles), np.exp(-cycles / tau)))
    (final, amplitude), *_ = np.linalg.lstsq(basis, tail, rcond=None)
    residual = tail - basis @ np.array([final, amplitude])
    return final, amplitude, float(residual @ residual)


def exponential_tail(errors, period, count, minimum=10, span=(0.25, 10.0), points=200):
    """Fit of the last count errors to final + amplitude * exp(-k * period / tau), k counted from the first fitted
    cycle. tau is searched on a log grid from span[0] periods to span[1] times the fitted length, then refined, with
    final and amplitude solved at each tau. Returns final, amplitude, tau and the rms residual. A tail that does not
    change, or whose best tau lies at either end of the search, has no decided time constant and raises."""
    errors = _array("errors", errors)
    period = _number("period", period, positive=True)
    if not isinstance(count, (int, np.integer)) or isinstance(count, bool):
        raise ValueError(f"count must be a whole number, not {count!r}")
    if count < max(minimum, 4):
        raise ValueError(f"a tail of {count} cycles is shorter than the {max(minimum, 4)} needed")
    if count > errors.size:
        raise ValueError(f"a tail of {count} cycles from {errors.size} errors")
    tail = errors[-count:]
    if np.ptp(tail) <= 1e-9 * np.max(np.abs(tail)):
        raise ValueError("the tail does not change, so it has no time constant")
    cycles = np.arange(count, dtype=float)
    # tau in cycles on the grid, in periods when returned
    grid = np.geomspace(span[0], span[1] * (count - 1), points)
    sums = np.array([_tail_sum(tail, cycles, tau)[2] for tau in grid])
    best = int(np.argmin(sums))
    if best in (0, grid.size - 1):
        raise ValueError(f"the best time constant lies at the end of the search, {grid[best]:.4g} periods")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _tail_sum(tail, cycles, np.exp(left))[2] <= _tail_sum(tail, cycles, np.exp(right))[2]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    final, amplitude, total = _tail_sum(tail, cycles, tau)
    rms = float(np.sqrt(total / count))
    decay = abs(amplitude) * (1 - np.exp(-(count - 1) / tau))
    if not decay > rms:
        raise ValueError(f"the fitted decay of {decay:.4g} over the tail is not above its rms residual {rms:.4g}")
    return {"final": float(final), "amplitude": float(amplitude), "tau": tau * period, "residual": rms}


def run_post(bench, wave_file, figures):
    """A bench's post script: figures(waves, vdd) from its waveform file in $SIGNOFF_DIR, printed as name = value.
    A figure that is not finite, or any other failure, prints the bench's name and the reason and exits with 1."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(read_wrdata(folder / wave_file), vdd)
        for name, value in result.items():
            if not np.isfinite(value):
                raise ValueError(f"{name} is {value}")
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    except (ValueError, KeyError, OSError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
