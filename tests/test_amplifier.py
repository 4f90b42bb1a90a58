import numpy as np
import pytest

import amplifier


def programmed(offset=0.0):
    parts = []
    for _, cycles, low, high, step in amplifier.SWEEPS:
        start = -(cycles - 1) * step / 2 if high - low < 1e-9 else low
        parts.append(start + step * np.arange(cycles) + offset)
    return parts


def test_sweeps_splits_by_count_and_keeps_the_order():
    parts = programmed()
    delta = np.concatenate(parts)
    ranges = amplifier.sweeps(delta)
    assert list(ranges) == [sweep[0] for sweep in amplifier.SWEEPS]
    for part, name in zip(parts, ranges):
        assert np.array_equal(delta[ranges[name]], part)


def test_sweeps_accepts_a_driver_offset_and_solver_scatter():
    rng = np.random.default_rng(7)
    delta = np.concatenate(programmed(offset=-15e-12))
    delta = delta + rng.uniform(-0.4e-12, 0.4e-12, delta.size)
    amplifier.sweeps(delta)


def test_sweeps_refuses_a_doubled_step_and_a_reversed_sweep():
    parts = programmed()
    doubled = [parts[0] * 2] + parts[1:]
    with pytest.raises(ValueError, match="step"):
        amplifier.sweeps(np.concatenate(doubled))
    reversed_sweep = [parts[0][::-1]] + parts[1:]
    with pytest.raises(ValueError, match="step"):
        amplifier.sweeps(np.concatenate(reversed_sweep))


def test_sweeps_refuses_a_sweep_that_misses_its_span():
    parts = programmed(offset=60e-12)
    with pytest.raises(ValueError, match="spans"):
        amplifier.sweeps(np.concatenate(parts))


def square_edges(time, rises, width=2e-9):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.8
    return wave


def test_cycle_edges_takes_one_edge_a_node_a_cycle_after_warm_up():
    cycles = amplifier.WARM_UP + sum(sweep[1] for sweep in amplifier.SWEEPS)
    references = 5e-9 + 12e-9 * np.arange(cycles)
    time = np.arange(0, references[-1] + 14e-9, 2e-12)
    lag = 30e-12
    waves = {"time": time, "v(ref_in)": square_edges(time, references),
             "v(div_in)": square_edges(time, references + lag),
             "v(ta_ref)": square_edges(time, references + 3e-9),
             "v(ta_div)": square_edges(time, references + 3e-9 + 6 * lag)}
    edges = amplifier.cycle_edges(waves, 1.8)
    assert edges["ref_in"].size == cycles - amplifier.WARM_UP
    assert np.allclose(edges["div_in"] - edges["ref_in"], lag, atol=2e-12)
    assert np.allclose(edges["ta_div"] - edges["ta_ref"], 6 * lag, atol=2e-12)

    missing = dict(waves)
    del missing["v(ta_div)"]
    with pytest.raises(ValueError, match="ta_div"):
        amplifier.cycle_edges(missing, 1.8)
    short = dict(waves, **{"v(ref_in)": square_edges(time, references[:-1])})
    with pytest.raises(ValueError, match="reference edges"):
        amplifier.cycle_edges(short, 1.8)
