import os
import sys
from pathlib import Path

import numpy as np

import measure
from amplifier import LEAD, NODES, line

CYCLES = 11
WARM_UP = 2
STEP = 5e-12
CENTER = 20e-12
PERIOD = 20e-9


def cycle_edges(waves, vdd):
    """First rising edge of each node in every reference cycle after warm-up, one edge exactly per node and cycle."""
    time = waves["time"]
    edges = {}
    for node in NODES:
        key = f"v({node})"
        if key not in waves:
            raise ValueError(f"the waveform file has no {key}")
        edges[node] = measure.crossings(time, waves[key], vdd / 2, "rise")
    if edges["ref_in"].size != CYCLES:
        raise ValueError(f"{edges['ref_in'].size} reference edges, {CYCLES} expected")
    starts = edges["ref_in"] - LEAD
    ends = starts + PERIOD
    found = {}
    for node, times in edges.items():
        counts = np.searchsorted(times, ends) - np.searchsorted(times, starts)
        if np.any(counts != 1):
            bad = int(np.flatnonzero(counts != 1)[0])
            raise ValueError(f"{node} has {counts[bad]} rising edges in cycle {bad}, one expected")
        found[node] = measure.first_in_windows(times, starts, PERIOD)[WARM_UP:]
    return found


def figures(waves, vdd):
    """Gain, offset and delay around zero input, from the sweep's waveforms."""
    edges = cycle_edges(waves, vdd)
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
    for name, value in result.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = measure.read_wrdata(folder / "drawn_waves.txt")
    for name, value in figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"drawn: {error}", file=sys.stderr)
        sys.exit(1)
