import numpy as np

import measure
from amplifier import cycle_edges, line

CYCLES = 11
WARM_UP = 2
STEP = 5e-12
CENTER = 20e-12
PERIOD = 20e-9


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


if __name__ == "__main__":
    measure.run_post("drawn", "drawn_waves.txt", figures)
