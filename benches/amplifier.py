import numpy as np

import measure

NODES = ("ref_in", "div_in", "ta_ref", "ta_div")
# a cycle's window opens this long before its reference edge, which leaves room for a divided edge 2 ns early
LEAD = 2.5e-9
# the last cycle's window is as long as the longest cycle of the deck
LAST_WIDTH = 18e-9
WARM_UP = 2
# sweeps of the deck in order: name, cycles, measured input that they must reach below and above, programmed step
SWEEPS = (
    ("fine", 23, -20e-12, 20e-12, 2e-12),
    ("mid", 27, -240e-12, 240e-12, 20e-12),
    ("negative", 4, -1.9e-9, -0.6e-9, 500e-12),
    ("positive", 4, 0.6e-9, 1.9e-9, 500e-12),
    ("pass", 5, -30e-12, 30e-12, 20e-12),
)
CENTER = 20e-12
# mid points sit on a 20 ps grid up to solver scatter, so each 40 ps span takes them with this much room
SLACK = 5e-12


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
        expected = WARM_UP + sum(sweep[1] for sweep in SWEEPS)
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


def sweeps(delta_in):
    """Index ranges of the deck's sweeps, each checked to rise in steps near its programmed one and to reach far enough."""
    ranges = {}
    begin = 0
    for name, cycles, low, high, step in SWEEPS:
        end = begin + cycles
        part = delta_in[begin:end]
        steps = np.diff(part)
        # the measured input differs from the programmed one by driver delay and solver error, not by a whole step
        if np.any(steps < step / 2) or np.any(steps > 3 * step / 2):
            worst = steps[np.argmax(np.abs(steps - step))]
            raise ValueError(f"the {name} sweep has a step of {worst * 1e12:.2f} ps, {step * 1e12:g} ps programmed")
        if part.min() > low or part.max() < high:
            raise ValueError(
                f"the {name} sweep spans {part.min() * 1e12:.1f} to {part.max() * 1e12:.1f} ps,"
                f" short of {low * 1e12:g} to {high * 1e12:g} ps"
            )
        ranges[name] = slice(begin, end)
        begin = end
    return ranges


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

    def joined(*names):
        return np.concatenate([np.arange(delta_in.size)[parts[name]] for name in names])

    linear = joined("fine", "mid")
    gain, linear_range = measure.gain_and_range(delta_in[linear], delta_out[linear], center=CENTER, slack=SLACK)
    amplify = joined("fine", "mid", "negative", "positive")
    saturation = measure.saturation_ok(delta_in[amplify], delta_out[amplify])

    fine_in, fine_out, fine_delay = (values[parts["fine"]] for values in (delta_in, delta_out, delay))
    middle = np.abs(fine_in) <= CENTER
    _, offset = line(fine_in[middle], fine_out[middle])
    _, delay_zero = line(fine_in[middle], fine_delay[middle])

    pass_gain, pass_offset = line(delta_in[parts["pass"]], delta_out[parts["pass"]])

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
    return result


if __name__ == "__main__":
    measure.run_post("amplifier", "amplifier_waves.txt", figures)
