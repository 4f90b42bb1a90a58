import numpy as np

import measure

NODES = ("ref_in", "div_in", "ta_ref", "ta_div")
# a cycle's window opens this long before its reference edge, which leaves room for a divided edge 2 ns early
LEAD = 2.5e-9
# the last cycle's window is one reference period
LAST_WIDTH = 20e-9
WARM_UP = 1
# sweeps of the deck in order after warm-up: name, first programmed input, step, cycles
SWEEPS = (
    ("negative", -2e-9, 0.0, 1),
    ("negative_knee", -1e-9, 500e-12, 2),
    ("grid", -260e-12, 40e-12, 14),
    ("pass", -40e-12, 80e-12, 2),
    ("positive_knee", 500e-12, 500e-12, 2),
    ("positive", 2e-9, 0.0, 1),
)
AMPLIFIED = ("negative", "negative_knee", "grid", "positive_knee", "positive")
# saturation_ok needs each of these among the amplified inputs
SATURATION_POINTS = tuple(sign * point for sign in (-1, 1) for point in (220e-12, 260e-12, 500e-12, 1e-9, 2e-9))
# output differences printed at these inputs, by name
KNEE_OUTPUTS = (("minus_1000", -1e-9), ("minus_500", -500e-12), ("plus_500", 500e-12), ("plus_1000", 1e-9))
# a measured input lies this close to its programmed one, up to the centring's residue and solver scatter
PLACE = 5e-12
CENTER = 20e-12
SPAN = 40e-12
TOLERANCE = 0.10


def cycle_edges(waves, vdd, expected=None, last_width=LAST_WIDTH, warm_up=WARM_UP):
    """First rising edge of each node in every reference cycle after warm-up, one edge exactly per node and cycle.
    A cycle runs to the next reference window, the last one for last_width."""
    time = waves["time"]
    edges = {}
    for node in NODES:
        key = f"v({node})"
        if key not in waves:
            raise ValueError(f"the waveform file has no {key}")
        edges[node] = measure.crossings(time, waves[key], vdd / 2, "rise")
    if expected is None:
        expected = WARM_UP + sum(sweep[3] for sweep in SWEEPS)
    if edges["ref_in"].size != expected:
        raise ValueError(f"{edges['ref_in'].size} reference edges, {expected} expected")
    starts = edges["ref_in"] - LEAD
    ends = np.append(starts[1:], starts[-1] + last_width)
    found = {}
    for node, times in edges.items():
        counts = np.searchsorted(times, ends) - np.searchsorted(times, starts)
        if np.any(counts != 1):
            bad = int(np.flatnonzero(counts != 1)[0])
            raise ValueError(f"{node} has {counts[bad]} rising edges in cycle {bad}, one expected")
        found[node] = measure.first_in_windows(times, starts, last_width)[warm_up:]
    return found


def programmed():
    """The programmed inputs of the sweeps after warm-up, in the deck's order."""
    return np.concatenate([first + step * np.arange(cycles) for _, first, step, cycles in SWEEPS])


def sweeps(delta_in):
    """Index ranges of the deck's sweeps, every measured input checked against its programmed one."""
    wanted = programmed()
    if delta_in.size != wanted.size:
        raise ValueError(f"{delta_in.size} measured inputs, {wanted.size} programmed")
    miss = np.abs(delta_in - wanted)
    if np.any(miss > PLACE):
        bad = int(np.argmax(miss))
        raise ValueError(
            f"cycle {bad} after warm-up measured {delta_in[bad] * 1e12:.2f} ps at the pins,"
            f" {wanted[bad] * 1e12:g} ps programmed"
        )
    ranges = {}
    begin = 0
    for name, _, _, cycles in SWEEPS:
        ranges[name] = slice(begin, begin + cycles)
        begin += cycles
    return ranges


def grid_range(delta_in, delta_out, center=CENTER, span=SPAN, tolerance=TOLERANCE):
    """Gain over the grid's middle span and the input half-range over which each span between neighbours keeps
    its slope within tolerance of it. Inputs rise by span within PLACE, and the middle span runs from -center to
    +center. A side reaches the inner end of its first failing span, or its last point. With no failing span the
    range is the grid's end, a lower bound on the amplifier's own range."""
    if delta_in.size < 2 or np.any(np.abs(np.diff(delta_in) - span) > PLACE):
        raise ValueError(f"the grid does not rise in steps of {span * 1e12:g} ps")
    middle = np.flatnonzero(np.abs(np.abs(delta_in) - center) <= PLACE)
    if middle.size != 2 or delta_in[middle[0]] > 0:
        raise ValueError(f"the grid has no span from -{center * 1e12:g} to +{center * 1e12:g} ps")
    slopes = np.diff(delta_out) / np.diff(delta_in)
    gain = slopes[middle[0]]
    if gain == 0:
        raise ValueError("the gain around zero is zero")
    bad = np.abs(slopes - gain) > tolerance * abs(gain)
    # span i runs from point i to point i + 1
    above = np.arange(middle[1], slopes.size)
    below = np.arange(middle[0] - 1, -1, -1)
    if above.size == 0 or above.size != below.size:
        raise ValueError(f"the grid has {below.size} spans below the middle and {above.size} above")
    failing = above[bad[above]]
    positive = delta_in[failing[0]] if failing.size else delta_in[-1]
    failing = below[bad[below]]
    negative = -delta_in[failing[0] + 1] if failing.size else -delta_in[0]
    return float(gain), float(min(positive, negative))


def through(x, y):
    """Slope and intercept of the line through two points."""
    if x.size != 2 or x[1] == x[0]:
        raise ValueError(f"a line through two points, not {x.size}")
    slope = (y[1] - y[0]) / (x[1] - x[0])
    return float(slope), float(y[0] - slope * x[0])


def line(x, y):
    """Least-squares slope and intercept, at least three points."""
    if x.size < 3:
        raise ValueError(f"a line through {x.size} points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def figures(waves, vdd):
    """The bench's figures from its waveforms, by name."""
    edges = cycle_edges(waves, vdd)
    delta_in = edges["div_in"] - edges["ref_in"]
    delta_out = edges["ta_div"] - edges["ta_ref"]
    delay = (edges["ta_ref"] - edges["ref_in"] + edges["ta_div"] - edges["div_in"]) / 2
    parts = sweeps(delta_in)

    grid = parts["grid"]
    gain, linear_range = grid_range(delta_in[grid], delta_out[grid])
    middle = np.arange(delta_in.size)[grid]
    middle = middle[np.abs(np.abs(delta_in[middle]) - CENTER) <= PLACE]
    _, offset = through(delta_in[middle], delta_out[middle])
    _, delay_zero = through(delta_in[middle], delay[middle])
    amplify = np.concatenate([np.arange(delta_in.size)[parts[name]] for name in AMPLIFIED])
    # the 2 ns points count with their placement
    saturation = measure.saturation_ok(delta_in[amplify], delta_out[amplify], high=2e-9 + PLACE,
                                       points=SATURATION_POINTS, slack=PLACE)
    pass_gain, pass_offset = through(delta_in[parts["pass"]], delta_out[parts["pass"]])

    result = {
        "gain": gain,
        "linear_range_ps": linear_range * 1e12,
        "saturation_ok": int(saturation),
        "offset_ps": offset * 1e12,
        "input_offset_ps": -offset / gain * 1e12,
        "delay_ns": delay_zero * 1e9,
        "pass_gain": pass_gain,
        "pass_offset_ps": pass_offset * 1e12,
    }
    for name, point in KNEE_OUTPUTS:
        nearest = int(np.argmin(np.abs(delta_in[amplify] - point)))
        result[f"output_{name}_ps"] = delta_out[amplify][nearest] * 1e12
    return result


if __name__ == "__main__":
    measure.run_post("amplifier", "amplifier_waves.txt", figures)
