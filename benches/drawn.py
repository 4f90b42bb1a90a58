import os
from pathlib import Path

import numpy as np

import measure
from amplifier import cycle_edges, line

CYCLES = 7
WARM_UP = 2
STEP = 10e-12
# the sweep's first programmed input, two warm-up cycles before -20 ps
FIRST = -40e-12
CENTER = 20e-12
PERIOD = 20e-9
# the gain sweep's waveforms end before the first divided edge of the full period
GAIN_END = 141e-9

# full period, from cycle 7: programmed input difference and mode of each cycle, None for a warm-up
LAGS = (8.75e-9, 6.25e-9, 3.75e-9, 1.25e-9, -1.25e-9, -3.75e-9, -6.25e-9, -8.75e-9)
SCHEDULE = (tuple((lag, "amplify") for lag in LAGS) + ((-8.75e-9, None), (-8.75e-9, None))
            + tuple((lag, "pass") for lag in LAGS))
ALL_CYCLES = CYCLES + len(SCHEDULE)
# the last cycle's outputs are counted this long after its reference edge
LAST_WINDOW = 18e-9
# a measured input difference this far from the programmed one means the sources are wrong
INPUT_SLACK = 0.5e-9


def figures(waves, vdd):
    """Gain, offset and delay around zero input, from the sweep's waveforms."""
    edges = cycle_edges(waves, vdd, expected=CYCLES, last_width=PERIOD, warm_up=WARM_UP)
    delta_in = edges["div_in"] - edges["ref_in"]
    delta_out = edges["ta_div"] - edges["ta_ref"]
    delay = (edges["ta_ref"] - edges["ref_in"] + edges["ta_div"] - edges["div_in"]) / 2
    steps = np.diff(delta_in)
    if np.any(steps < STEP / 2) or np.any(steps > 3 * STEP / 2):
        worst = steps[np.argmax(np.abs(steps - STEP))]
        raise ValueError(f"the sweep has a step of {worst * 1e12:.2f} ps, {STEP * 1e12:g} ps programmed")
    if delta_in.min() > -CENTER + STEP / 2 or delta_in.max() < CENTER - STEP / 2:
        raise ValueError(f"the sweep spans {delta_in.min() * 1e12:.1f} to {delta_in.max() * 1e12:.1f} ps,"
                         f" short of ±{CENTER * 1e12:g} ps")
    middle = np.abs(delta_in) <= CENTER + STEP / 2
    gain, offset = line(delta_in[middle], delta_out[middle])
    _, delay_zero = line(delta_in[middle], delay[middle])
    result = {"gain": gain, "offset_ps": offset * 1e12, "delay_ns": delay_zero * 1e9}
    return result


def _count(times, starts, ends):
    return np.searchsorted(times, ends) - np.searchsorted(times, starts)


def full_period_cycles(waves, vdd, schedule=SCHEDULE, first=CYCLES):
    """One row a checked cycle of the full period: cycle, mode, input difference, output edge counts, output
    difference (NaN unless one edge of each) and pass. The divided input of a cycle is the one within half a period
    of its reference edge, a ta_ref edge belongs to the last reference edge before it and a ta_div edge to the
    last divided edge before it."""
    if "time" not in waves:
        raise ValueError("the waveform file has no time")
    time = waves["time"]
    edges = {}
    for node in ("ref_in", "div_in", "ta_ref", "ta_div"):
        key = f"v({node})"
        if key not in waves:
            raise ValueError(f"the waveform file has no {key}")
        edges[node] = measure.crossings(time, waves[key], vdd / 2, "rise")
    references = edges["ref_in"]
    if references.size != first + len(schedule):
        raise ValueError(f"{references.size} reference edges, {first + len(schedule)} expected")
    if time[-1] < references[-1] + LAST_WINDOW:
        raise ValueError(f"the waveforms end {(time[-1] - references[-1]) * 1e9:.2f} ns after the last reference edge,"
                         f" {LAST_WINDOW * 1e9:g} ns needed")
    references = references[first:]
    divided = np.empty(references.size)
    for index, (reference, (programmed, _)) in enumerate(zip(references, schedule)):
        near = edges["div_in"][np.abs(edges["div_in"] - reference) < PERIOD / 2]
        if near.size != 1:
            raise ValueError(f"the divided input has {near.size} edges in cycle {first + index}, one expected")
        if abs(near[0] - reference - programmed) > INPUT_SLACK:
            raise ValueError(f"cycle {first + index} has an input difference of {(near[0] - reference) * 1e9:.3f} ns,"
                             f" {programmed * 1e9:g} ns programmed")
        divided[index] = near[0]
    last = references[-1] + LAST_WINDOW
    ref_counts = _count(edges["ta_ref"], references, np.append(references[1:], last))
    div_counts = _count(edges["ta_div"], divided, np.append(divided[1:], last))
    rows = []
    for index, (programmed, mode) in enumerate(schedule):
        if mode is None:
            continue
        delta_in = divided[index] - references[index]
        delta_out = np.nan
        if ref_counts[index] == 1 and div_counts[index] == 1:
            ref_out = edges["ta_ref"][np.searchsorted(edges["ta_ref"], references[index])]
            div_out = edges["ta_div"][np.searchsorted(edges["ta_div"], divided[index])]
            delta_out = div_out - ref_out
        good = bool(np.isfinite(delta_out) and np.sign(delta_out) == np.sign(delta_in))
        rows.append({"cycle": first + index, "mode": mode, "programmed": programmed, "delta_in": delta_in,
                     "ta_ref": int(ref_counts[index]), "ta_div": int(div_counts[index]), "delta_out": delta_out,
                     "pass": good})
    return rows


def largest_passing(groups):
    """Largest key up to which every cycle of every smaller key passed, 0 when the smallest fails."""
    largest = 0.0
    for value in sorted(groups):
        if not all(groups[value]):
            break
        largest = value
    return largest


def full_period(rows):
    """full_period_ok, missing and extra output edges, wrong signs, and two recovery figures: the largest lag
    whose next cycle passes with every smaller lag's next cycle too, and the largest early divided edge that passes with every
    smaller one (0 when the smallest fails)."""
    if not rows:
        raise ValueError("the full period has no checked cycle")
    result = {"full_period_ok": float(all(row["pass"] for row in rows))}
    for node in ("ta_ref", "ta_div"):
        counts = np.array([row[node] for row in rows])
        result[f"{node}_missing"] = float(np.sum(counts == 0))
        result[f"{node}_extra"] = float(np.sum(np.maximum(counts - 1, 0)))
    result["wrong_sign"] = float(sum(1 for row in rows if np.isfinite(row["delta_out"]) and not row["pass"]))

    following = {}
    for row, after in zip(rows, rows[1:]):
        if after["cycle"] == row["cycle"] + 1 and row["programmed"] > 0:
            following.setdefault(row["programmed"], []).append(after["pass"])
    if not following:
        raise ValueError("no lag of the full period is followed by a checked cycle")
    earlies = {}
    for row in rows:
        if row["programmed"] < 0:
            earlies.setdefault(-row["programmed"], []).append(row["pass"])
    if not earlies:
        raise ValueError("the full period has no early divided edge")
    result["lag_recovered_ns"] = largest_passing(following) * 1e9
    result["early_passed_ns"] = largest_passing(earlies) * 1e9
    return result


def gain_part(waves, end=GAIN_END):
    """The waveforms up to the end of the gain sweep."""
    if "time" not in waves:
        raise ValueError("the waveform file has no time")
    keep = waves["time"] < end
    return {name: values[keep] for name, values in waves.items()}


def all_figures(waves, vdd):
    """The gain figures from the gain sweep and the full period's figures, by name."""
    result = figures(gain_part(waves), vdd)
    result.update(full_period(full_period_cycles(waves, vdd)))
    return result


def cycle_table(rows):
    lines = ["cycle mode delta_in_ns ta_ref ta_div delta_out_ns pass"]
    for row in rows:
        lines.append(f"{row['cycle']} {row['mode']} {row['delta_in'] * 1e9:.3f} {row['ta_ref']} {row['ta_div']}"
                     f" {row['delta_out'] * 1e9:.3f} {int(row['pass'])}")
    return "\n".join(lines) + "\n"


def _post(waves, vdd):
    # the cycles behind full_period_ok, beside the waveforms
    (Path(os.environ["SIGNOFF_DIR"]) / "drawn_cycles.txt").write_text(cycle_table(full_period_cycles(waves, vdd)))
    return all_figures(waves, vdd)


if __name__ == "__main__":
    measure.run_post("drawn", "drawn_waves.txt", _post)
