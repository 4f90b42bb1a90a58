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

# full period, from cycle 7: programmed input difference, mode at the cycle's reference edge, and case, one of
# sweep, switch (through changes after the cycle's falling reference edge) and after (the cycle after a switch)
LAGS = (8.75e-9, 6.25e-9, 3.75e-9, 1.25e-9, -1.25e-9, -3.75e-9, -6.25e-9, -8.75e-9)
# near lock, clear of the amplifier's output offset in amplify and in pass-through
NEAR = 150e-12
LATE = 2e-9
SCHEDULE = (tuple((lag, "amplify", "sweep") for lag in LAGS) + ((NEAR, "amplify", "switch"),)
            + tuple((lag, "pass", "sweep") for lag in LAGS)
            + ((-NEAR, "pass", "switch"), (LATE, "amplify", "switch"), (LATE, "pass", "switch"),
               (LATE, "amplify", "after")))
ALL_CYCLES = CYCLES + len(SCHEDULE)
# the last cycle's outputs are counted this long after its reference edge
LAST_WINDOW = 18e-9
# a measured input difference this far from the programmed one means the sources are wrong
INPUT_SLACK = 0.5e-9
# a checked input this near zero has no defined sign
SIGN_CLEAR = 100e-12
# through must cross mid-supply within this time after the reference's falling crossing
SWITCH_LATE = 1e-9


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


def switches(waves, vdd, references, schedule=SCHEDULE, first=CYCLES):
    """Delay of through's mid-supply crossing after the reference's falling crossing in each switch cycle, with
    through rising after an amplify cycle and falling after a pass cycle, and no crossing elsewhere."""
    key = "v(through)"
    if key not in waves:
        raise ValueError(f"the waveform file has no {key}")
    time = waves["time"]
    falls = measure.crossings(time, waves["v(ref_in)"], vdd / 2, "fall")
    rises = measure.crossings(time, waves[key], vdd / 2, "rise")
    drops = measure.crossings(time, waves[key], vdd / 2, "fall")
    wanted = [index for index, (_, _, case) in enumerate(schedule) if case == "switch"]
    if rises.size + drops.size != len(wanted):
        raise ValueError(f"through crosses mid-supply {rises.size + drops.size} times, {len(wanted)} switches scheduled")
    crossings = sorted([(moment, "amplify") for moment in rises] + [(moment, "pass") for moment in drops])
    delays = {}
    for index, (moment, before) in zip(wanted, crossings):
        start = references[index]
        end = references[index + 1] if index + 1 < references.size else start + LAST_WINDOW
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise ValueError(f"the reference has {fall.size} falling edges in switch cycle {first + index}, one expected")
        if schedule[index][1] != before:
            raise ValueError(f"through leaves {before} in cycle {first + index}, scheduled in {schedule[index][1]}")
        if not 0 < moment - fall[0] < SWITCH_LATE:
            raise ValueError(f"through crosses {(moment - fall[0]) * 1e9:.3f} ns after the falling reference edge"
                             f" of switch cycle {first + index}, within {SWITCH_LATE * 1e9:g} ns wanted")
        delays[index] = moment - fall[0]
    return delays


def full_period_cycles(waves, vdd, schedule=SCHEDULE, first=CYCLES):
    """One row a checked cycle of the full period: cycle, mode, case, input difference, output edge counts,
    output difference (NaN unless one edge of each), through's delay after the falling reference edge in a switch
    cycle (NaN elsewhere) and pass. The divided input of a cycle is the one within half a period of its reference
    edge, a ta_ref edge belongs to the last reference edge before it and a ta_div edge to the last divided edge
    before it."""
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
    delays = switches(waves, vdd, references, schedule, first)
    divided = np.empty(references.size)
    for index, (reference, (programmed, _, _)) in enumerate(zip(references, schedule)):
        near = edges["div_in"][np.abs(edges["div_in"] - reference) < PERIOD / 2]
        if near.size != 1:
            raise ValueError(f"the divided input has {near.size} edges in cycle {first + index}, one expected")
        if abs(near[0] - reference - programmed) > INPUT_SLACK:
            raise ValueError(f"cycle {first + index} has an input difference of {(near[0] - reference) * 1e9:.3f} ns,"
                             f" {programmed * 1e9:g} ns programmed")
        if abs(near[0] - reference) < SIGN_CLEAR:
            raise ValueError(f"cycle {first + index} has an input difference of {(near[0] - reference) * 1e12:.1f} ps,"
                             f" within {SIGN_CLEAR * 1e12:g} ps of zero where its sign is not defined")
        divided[index] = near[0]
    last = references[-1] + LAST_WINDOW
    ref_counts = _count(edges["ta_ref"], references, np.append(references[1:], last))
    div_counts = _count(edges["ta_div"], divided, np.append(divided[1:], last))
    rows = []
    for index, (programmed, mode, case) in enumerate(schedule):
        delta_in = divided[index] - references[index]
        delta_out = np.nan
        if ref_counts[index] == 1 and div_counts[index] == 1:
            ref_out = edges["ta_ref"][np.searchsorted(edges["ta_ref"], references[index])]
            div_out = edges["ta_div"][np.searchsorted(edges["ta_div"], divided[index])]
            delta_out = div_out - ref_out
        good = bool(np.isfinite(delta_out) and np.sign(delta_out) == np.sign(delta_in))
        rows.append({"cycle": first + index, "mode": mode, "case": case, "programmed": programmed,
                     "delta_in": delta_in, "ta_ref": int(ref_counts[index]), "ta_div": int(div_counts[index]),
                     "delta_out": delta_out, "switch": delays.get(index, np.nan), "pass": good})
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
    """full_period_ok, missing and extra output edges, wrong signs, mode_changes_ok over the switch cycles and the
    cycles after them, through's mean delay after the falling reference edge, and two recovery figures from the
    sweeps: the largest lag whose next cycle passes with every smaller lag's next cycle too, and the largest early
    divided edge that passes with every smaller one (0 when the smallest fails)."""
    if not rows:
        raise ValueError("the full period has no checked cycle")
    result = {"full_period_ok": float(all(row["pass"] for row in rows))}
    for node in ("ta_ref", "ta_div"):
        counts = np.array([row[node] for row in rows])
        result[f"{node}_missing"] = float(np.sum(counts == 0))
        result[f"{node}_extra"] = float(np.sum(np.maximum(counts - 1, 0)))
    result["wrong_sign"] = float(sum(1 for row in rows if np.isfinite(row["delta_out"]) and not row["pass"]))

    changes = [row for index, row in enumerate(rows)
               if row["case"] != "sweep" or (index > 0 and rows[index - 1]["case"] == "switch")]
    result["mode_changes_ok"] = float(all(row["pass"] for row in changes))
    delays = [row["switch"] for row in rows if np.isfinite(row["switch"])]
    if delays:
        result["switch_delay_ps"] = float(np.mean(delays)) * 1e12

    # the recovery figures come from the sweeps alone
    following = {}
    for row, after in zip(rows, rows[1:]):
        if after["cycle"] == row["cycle"] + 1 and row["case"] == "sweep" and row["programmed"] > 0:
            following.setdefault(row["programmed"], []).append(after["pass"])
    if not following:
        raise ValueError("no lag of the full period is followed by a checked cycle")
    earlies = {}
    for row in rows:
        if row["case"] == "sweep" and row["programmed"] < 0:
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
    lines = ["cycle mode case delta_in_ns ta_ref ta_div delta_out_ns switch_ps pass"]
    for row in rows:
        lines.append(f"{row['cycle']} {row['mode']} {row['case']} {row['delta_in'] * 1e9:.3f} {row['ta_ref']}"
                     f" {row['ta_div']} {row['delta_out'] * 1e9:.3f} {row['switch'] * 1e12:.0f} {int(row['pass'])}")
    return "\n".join(lines) + "\n"


def _post(waves, vdd):
    # the cycles behind full_period_ok, beside the waveforms
    (Path(os.environ["SIGNOFF_DIR"]) / "drawn_cycles.txt").write_text(cycle_table(full_period_cycles(waves, vdd)))
    return all_figures(waves, vdd)


if __name__ == "__main__":
    measure.run_post("drawn", "drawn_waves.txt", _post)
