import numpy as np
import pytest

import drawn


def square_edges(time, rises, width=2e-9):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.8
    return wave


def sweep_waves(gain, offset=0.0, cycles=drawn.CYCLES, start=-30e-12):
    references = 5e-9 + drawn.PERIOD * np.arange(cycles)
    delta_in = start + drawn.STEP * np.arange(cycles)
    delay = 1.5e-9
    time = np.arange(0, references[-1] + 10e-9, 0.5e-12)
    ref_out = references + delay
    div_out = references + delta_in + delay + (gain - 1) * delta_in + offset
    return {"time": time, "v(ref_in)": square_edges(time, references),
            "v(div_in)": square_edges(time, references + delta_in),
            "v(ta_ref)": square_edges(time, ref_out), "v(ta_div)": square_edges(time, div_out)}


def test_gain_offset_and_delay_of_a_known_sweep():
    result = drawn.figures(sweep_waves(6.0, offset=12e-12), 1.8)
    assert result["gain"] == pytest.approx(6.0, rel=0.01)
    assert result["offset_ps"] == pytest.approx(12.0, abs=0.5)
    assert result["delay_ns"] == pytest.approx(1.5, abs=0.01)


def test_swapped_outputs_give_a_negative_gain():
    waves = sweep_waves(6.0)
    waves["v(ta_ref)"], waves["v(ta_div)"] = waves["v(ta_div)"], waves["v(ta_ref)"]
    assert drawn.figures(waves, 1.8)["gain"] == pytest.approx(-6.0, rel=0.01)


def test_a_missing_node_or_cycle_fails():
    waves = sweep_waves(6.0)
    del waves["v(ta_div)"]
    with pytest.raises(ValueError, match="ta_div"):
        drawn.figures(waves, 1.8)
    with pytest.raises(ValueError, match="reference edges"):
        drawn.figures(sweep_waves(6.0, cycles=drawn.CYCLES - 1), 1.8)


def test_a_sweep_that_misses_zero_fails():
    with pytest.raises(ValueError, match="spans"):
        drawn.figures(sweep_waves(6.0, start=10e-12), 1.8)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "drawn_waves.txt"
    path.write_text("time v(ref_in)\n0 x\n")
    with pytest.raises(ValueError):
        drawn.figures(__import__("measure").read_wrdata(path), 1.8)
