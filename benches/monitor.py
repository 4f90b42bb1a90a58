import numpy as np

import measure

TAPS = 48
WARM_UP = 1
CYCLES = 26
PERIOD = 20e-9
# a cycle's window opens this long before its reference edge, which leaves room for a divided edge 2 ns early
LEAD = 2.5e-9
# codes are read this long after each reference edge, after the latest sample clock and before the next window
READ = 11e-9
# a code read farther than this share of the supply from its rail is undecided
UNDECIDED = 0.2
# A tap far from its sample clock switches under other sampler loads than at its threshold, so a threshold
# is taken only between cycles at most this many tap delays apart.
NEAR = 1.2
# Samplers of one parity may disagree on the aperture by this share of a tap delay, which then widens its
# bracket; beyond it the post fails.
SPREAD = 0.25
# Near full scale the extracted amplifier's output difference can fall by a fraction of a picosecond between cycles
# 3 ps apart at its input; a fall up to this share of a tap delay is read as a flat step, a larger one fails.
REVERSAL = 0.1
# cycles farther apart than this many tap delays at the TDC input belong to different clusters
CLUSTER_GAP = 4


def _edge(waves, node, direction, starts, ends):
    """The one crossing of each window in the given direction, at mid-supply."""
    key = f"v({node})"
    if key not in waves:
        raise ValueError(f"the waveform file has no {key}")
    times = measure.crossings(waves["time"], waves[key], waves["half"], direction)
    counts = np.searchsorted(times, ends) - np.searchsorted(times, starts)
    if np.any(counts != 1):
        bad = int(np.flatnonzero(counts != 1)[0])
        raise ValueError(f"{node} has {counts[bad]} {direction} edges in cycle {bad}, one expected")
    return times[np.searchsorted(times, starts)]


def _level(waves, node, at, vdd):
    """The node's logic level at each time, and whether it lies near a rail."""
    key = f"v({node})"
    if key not in waves:
        raise ValueError(f"the waveform file has no {key}")
    value = np.interp(at, waves["time"], waves[key])
    high = value > vdd / 2
    distance = np.where(high, vdd - value, value)
    return high, distance <= UNDECIDED * vdd


def cycle_table(waves, vdd, cycles=CYCLES):
    """Per measured cycle: input and output differences, each tap's crossing less its sample clock's, the
    taps passed as read from the codes, and the sign bit (True when ta_ref leads)."""
    vdd = measure._number("vdd", vdd, positive=True)
    if "time" not in waves:
        raise ValueError("the waveform file has no time")
    waves = dict(waves, half=vdd / 2)
    if "v(ref_in)" not in waves:
        raise ValueError("the waveform file has no v(ref_in)")
    references = measure.crossings(waves["time"], waves["v(ref_in)"], vdd / 2, "rise")
    if references.size != WARM_UP + cycles:
        raise ValueError(f"{references.size} reference edges, {WARM_UP + cycles} expected")
    references = references[WARM_UP:]
    starts = references - LEAD
    ends = np.append(starts[1:], starts[-1] + PERIOD)
    if waves["time"][-1] < references[-1] + READ:
        raise ValueError("the waveforms stop before the last cycle's codes are read")

    def rise(node):
        return _edge(waves, node, "rise", starts, ends)

    delta_in = rise("div_in") - rise("ref_in")
    delta_out = rise("ta_div") - rise("ta_ref")
    clocks = (rise("xtdc.clock_even"), rise("xtdc.clock_odd"))
    margin = np.empty((cycles, TAPS))
    passed = np.empty((cycles, TAPS), dtype=bool)
    decided = np.empty((cycles, TAPS), dtype=bool)
    read = references + READ
    for tap in range(TAPS):
        odd = tap % 2
        # even taps fall and odd taps rise when the line passes them
        crossing = _edge(waves, f"xtdc.tap{tap}", "rise" if odd else "fall", starts, ends)
        margin[:, tap] = crossing - clocks[odd]
        high, decided[:, tap] = _level(waves, f"code{tap}", read, vdd)
        passed[:, tap] = high if odd else ~high
    sign, sign_decided = _level(waves, "sign", read, vdd)
    if not sign_decided.all():
        bad = int(np.flatnonzero(~sign_decided)[0])
        raise ValueError(f"sign sits between the rails in cycle {bad}")
    line = _edge(waves, f"xtdc.tap{TAPS - 1}", "rise", starts, ends) - _edge(waves, "xtdc.tap0", "fall", starts, ends)
    return {"delta_in": delta_in, "delta_out": delta_out, "margin": margin, "passed": passed, "decided": decided,
            "sign": sign, "tap": line / (TAPS - 1)}


def apertures(margin, passed, decided, spread):
    """For even and odd samplers, the span of margin in which the aperture lies: between the largest margin of
    a passed tap and the smallest of a refused one. Where the two overlap by up to spread, the decisions
    disagree there and the overlap is the span. Codes read between the rails are left out."""
    brackets = []
    for parity in (0, 1):
        taps = margin[:, parity::2]
        known = decided[:, parity::2]
        taken = passed[:, parity::2] & known
        refused = ~passed[:, parity::2] & known
        name = ("even", "odd")[parity]
        if not taken.any() or not refused.any():
            raise ValueError(f"the {name} samplers never read both ways")
        low = taps[taken].max()
        high = taps[refused].min()
        if low - high > spread:
            raise ValueError(
                f"the {name} samplers pass a tap at {low * 1e12:.2f} ps and refuse one at {high * 1e12:.2f} ps"
                f" from their clock, so no single aperture explains their decisions"
            )
        brackets.append((min(low, high), max(low, high)))
    return brackets


def side_codes(delta_out, margin, aperture, reach, side):
    """Code edges on one side, each taken between two cycles of that side at most reach apart in output
    difference, and the codes whose both edges were found. Codes count the taps passed, so a bubble costs
    one tap and a tap that passes before the one ahead of it is counted, not refused."""
    order = np.argsort(delta_out * side)
    x = delta_out[order]
    f = margin[order] - aperture[None, :]
    outside = f > 0
    codes = {}
    zero = full = None
    crossed = 0
    count = None
    for i in range(x.size - 1):
        back = np.flatnonzero(~outside[i] & outside[i + 1])
        if back.size:
            raise ValueError(f"tap {int(back[0])} passes and then fails again on the {'+-'[side < 0]} side")
        if abs(x[i + 1] - x[i]) > reach:
            count = None
            continue
        taps = np.flatnonzero(outside[i] & ~outside[i + 1])
        edges = x[i] + f[i, taps] * (x[i + 1] - x[i]) / (f[i, taps] - f[i + 1, taps])
        ranked = np.argsort(edges * side)
        if count is None:
            count = int(np.count_nonzero(~outside[i]))
            below = previous = None
        for tap, edge in zip(taps[ranked], edges[ranked]):
            if below is not None:
                codes[side * count] = tuple(sorted((below, edge)))
            if previous is not None and tap < previous:
                crossed += 1
            if count == 0:
                zero = edge
            if count == TAPS - 1:
                full = edge
            below, previous = edge, tap
            count += 1
    return codes, zero, full, crossed


def edges_and_codes(table, aperture_even, aperture_odd, reach):
    """Measured codes of both sides and the zero code, by signed code, as (lower, upper) output differences,
    with the full-scale edges (None where the sweep does not reach one) and the count of taps found out of order."""
    aperture = np.where(np.arange(TAPS) % 2, aperture_odd, aperture_even)
    codes = {}
    zeros, fulls, crossed = [], [], 0
    for side in (-1, 1):
        cycles = table["sign"] if side > 0 else ~table["sign"]
        found, zero, full, out_of_order = side_codes(
            table["delta_out"][cycles], table["margin"][cycles], aperture, reach, side)
        codes.update(found)
        zeros.append(zero)
        fulls.append(full)
        crossed += out_of_order
    if None in zeros:
        raise ValueError("the sweep does not find both edges of the zero code")
    codes[0] = (zeros[0], zeros[1])
    return codes, (fulls[0], fulls[1]), crossed


def reversal(delta_in, delta_out):
    """The largest fall of the output difference from one cycle to the next in the order of their inputs."""
    outputs = delta_out[np.argsort(delta_in)]
    return max(0.0, float(np.max(np.maximum.accumulate(outputs) - outputs)))


def referred(delta_in, delta_out, edges, tolerance=0.0, gap=np.inf):
    """Output differences taken back to the amplifier input through the run's own transfer: a straight line fitted
    to the cycles of the cluster that holds each edge, a cluster being a run of cycles whose outputs lie less than gap
    apart. The line averages the small steps of the extracted amplifier's transfer near full scale, which move from
    cycle to cycle with the solver step. A fall of the output up to the tolerance is taken as such a step."""
    order = np.argsort(delta_in)
    inputs, outputs = delta_in[order], delta_out[order]
    if reversal(inputs, outputs) > tolerance:
        raise ValueError("the amplifier's output difference does not rise with its input")
    edges = np.asarray(edges, dtype=float)
    result = np.full(edges.shape, np.nan)
    for members in np.split(np.arange(outputs.size), np.flatnonzero(np.diff(outputs) > gap) + 1):
        inside = (edges >= outputs[members].min()) & (edges <= outputs[members].max())
        if not inside.any():
            continue
        if members.size < 3:
            raise ValueError("a code edge lies in a cluster of fewer than three cycles")
        slope, intercept = np.polyfit(outputs[members], inputs[members], 1)
        result[inside] = intercept + slope * edges[inside]
    if np.isnan(result).any():
        raise ValueError("a code edge lies outside the swept output differences")
    return result


def code_figures(table):
    """Worst input-referred code width among the codes that the sweep measures, and the figures beside it.
    Each width is taken at the ends of the aperture brackets that make it widest."""
    for name in ("delta_in", "delta_out", "margin", "passed", "decided", "sign", "tap"):
        if name not in table:
            raise ValueError(f"the cycle table has no {name}")
    delta_in = measure._array("delta_in", table["delta_in"], minimum=4)
    delta_out = measure._array("delta_out", table["delta_out"], minimum=4)
    tap = measure._array("tap", table["tap"], minimum=4)
    margin = np.asarray(table["margin"], dtype=float)
    passed = np.asarray(table["passed"], dtype=bool)
    sign = np.asarray(table["sign"], dtype=bool)
    if margin.shape != (delta_in.size, TAPS) or passed.shape != margin.shape or sign.shape != delta_in.shape:
        raise ValueError("the cycle table's arrays do not match in size")
    if delta_out.size != delta_in.size or tap.size != delta_in.size:
        raise ValueError("the cycle table's arrays do not match in size")
    if not np.all(np.isfinite(margin)):
        raise ValueError("a tap margin is NaN or infinite")
    if np.any(tap <= 0):
        raise ValueError("a tap delay is not positive")

    decided = np.asarray(table["decided"], dtype=bool)
    if decided.shape != passed.shape:
        raise ValueError("the cycle table's arrays do not match in size")
    count = passed.sum(axis=1)
    bubbles = int(np.count_nonzero(passed[:, 1:] & ~passed[:, :-1] & decided[:, 1:] & decided[:, :-1]))
    wrong = (count > 0) & (sign != (delta_out > 0))
    if np.any(wrong):
        bad = int(np.flatnonzero(wrong)[0])
        raise ValueError(f"cycle {bad} reads {count[bad]} taps with the wrong sign")

    reach = NEAR * np.median(tap)
    tolerance = REVERSAL * np.median(tap)
    gap = CLUSTER_GAP * np.median(tap)
    (even_low, even_high), (odd_low, odd_high) = apertures(margin, passed, decided, SPREAD * np.median(tap))
    table = {"delta_out": delta_out, "margin": margin, "sign": sign}
    settings = [(even_low, odd_low), (even_high, odd_high), ((even_low + even_high) / 2, (odd_low + odd_high) / 2)]
    results = [edges_and_codes(table, even, odd, reach) for even, odd in settings]
    bounded = sorted(set(results[0][0]) & set(results[1][0]) & set(results[2][0]))
    # A code that the middle apertures find but an end does not has an edge past its cycles there. Its middle
    # width stands for it, so that a wide code is not left out of the worst.
    unbounded = sorted(set(results[2][0]) - set(bounded))

    def edges(codes, names, to_input):
        lower = np.array([codes[name][0] for name in names])
        upper = np.array([codes[name][1] for name in names])
        if to_input and len(names):
            lower, upper = (referred(delta_in, delta_out, ends, tolerance, gap) for ends in (lower, upper))
        return lower, upper

    widths = {}
    for to_input in (False, True):
        (low_lower, low_upper), (high_lower, high_upper) = (edges(codes, bounded, to_input) for codes, _, _ in results[:2])
        middle_lower, middle_upper = edges(results[2][0], unbounded, to_input)
        widths[to_input] = dict(zip(bounded + unbounded, np.concatenate(
            [np.maximum(low_upper, high_upper) - np.minimum(low_lower, high_lower), middle_upper - middle_lower])))
    names = bounded + unbounded
    if len(names) < 5:
        raise ValueError(f"the sweep measures {len(names)} codes, at least 5 needed")
    middle_lower, middle_upper = edges(results[2][0], names, True)
    full = results[2][1]
    worst = max(names, key=lambda name: widths[True][name])
    # of two neighbouring codes of one side, one is from the wide half of the alternation
    inner = [name for name in names if 3 <= abs(name) <= TAPS - 2]
    paired = [name for name in inner if name - 1 in inner or name + 1 in inner]
    if not paired:
        raise ValueError(f"the sweep measures no two neighbouring codes between ±3 and ±{TAPS - 2}, so the wide half"
                         " of the alternation is not measured")
    wide = max(paired, key=lambda name: widths[True][name])
    result = {
        "lsb_ps": widths[True][worst] * 1e12,
        "lsb_code": worst,
        "lsb_middle_ps": (middle_upper - middle_lower).max() * 1e12,
        "wide_code": wide,
        "wide_code_ps": widths[True][wide] * 1e12,
        "output_worst_ps": max(widths[False].values()) * 1e12,
        "codes_measured": len(names),
        "codes_unbounded": len(unbounded),
        "aperture_bracket_ps": max(even_high - even_low, odd_high - odd_low) * 1e12,
        "crossed_taps": results[2][2],
        "bubble_reads": bubbles,
        "undecided_reads": int(np.count_nonzero(~decided)),
        "gain": np.polyfit(delta_in, delta_out, 1)[0],
        "transfer_reversal_ps": reversal(delta_in, delta_out) * 1e12,
    }
    # the span and mean code come only from a sweep that reaches full scale on both sides
    if None not in full:
        full_in = referred(delta_in, delta_out, full, tolerance, gap)
        result["output_mean_ps"] = (full[1] - full[0]) / (2 * TAPS - 1) * 1e12
        result["span_ps"] = (full_in[1] - full_in[0]) * 1e12
    return result


if __name__ == "__main__":
    measure.run_post("monitor", "monitor_waves.txt", lambda waves, vdd: code_figures(cycle_table(waves, vdd)))
