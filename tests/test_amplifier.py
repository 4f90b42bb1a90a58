import numpy as np
import pytest

import amplifier
import measure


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


def test_sweeps_accepts_a_residual_offset_and_solver_scatter():
    rng = np.random.default_rng(7)
    delta = np.concatenate(programmed(offset=-1.5e-12))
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


def synthetic_waves(transfer, pass_offset=5e-12, vdd=1.8, scatter=0.4e-12):
    """Ramp edges one a cycle with a known output difference, exact at mid-supply, inputs scattered as by the solver."""
    # first programmed inputs of the deck's sweeps
    starts = {"fine": -22e-12, "mid": -260e-12, "negative": -2e-9, "positive": 0.5e-9, "pass": -40e-12}
    parts = [starts[name] + step * np.arange(cycles) for name, cycles, _, _, step in amplifier.SWEEPS]
    names = [sweep[0] for sweep in amplifier.SWEEPS]
    delta_in = np.concatenate([[-26e-12, -24e-12]] + parts)
    delta_in = delta_in + np.random.default_rng(11).uniform(-scatter, scatter, delta_in.size)
    in_pass = np.concatenate([np.zeros(amplifier.WARM_UP)] + [np.full(p.size, n == "pass") for p, n in zip(parts, names)])
    references = 5e-9 + 20e-9 * np.arange(delta_in.size)
    delta_out = np.where(in_pass, delta_in + pass_offset, transfer(delta_in))
    rises = {"ref_in": references, "div_in": references + delta_in,
             "ta_ref": references + 4e-9, "ta_div": references + 4e-9 + delta_out}
    ramp = 1e-12
    corners = []
    for times in rises.values():
        corners.append(np.concatenate([times - ramp, times + ramp, times + 5e-9, times + 5e-9 + 2 * ramp]))
    time = np.unique(np.concatenate([[0.0, references[-1] + 19e-9]] + corners))
    waves = {"time": time}
    for node, times in rises.items():
        t = np.sort(np.concatenate([times - ramp, times + ramp, times + 5e-9, times + 5e-9 + 2 * ramp]))
        order = np.argsort(np.concatenate([times - ramp, times + ramp, times + 5e-9, times + 5e-9 + 2 * ramp]), kind="stable")
        v = np.concatenate([np.zeros(times.size), np.full(times.size, vdd), np.full(times.size, vdd), np.zeros(times.size)])[order]
        waves[f"v({node})"] = np.interp(time, t, v)
    return waves


def bent(gain, offset, positive_end, negative_end):
    """Gain about zero, unity slope past each end with the output's sign kept."""
    def transfer(x):
        y = gain * x
        y = np.where(x > positive_end, gain * positive_end + (x - positive_end), y)
        y = np.where(x < -negative_end, -gain * negative_end + (x + negative_end), y)
        return y + offset
    return transfer


def test_figures_known_answer():
    waves = synthetic_waves(bent(6.0, -100e-12, 150e-12, 150e-12))
    figures = amplifier.figures(waves, 1.8)
    assert figures["gain"] == pytest.approx(6.0, rel=1e-3)
    assert 140 <= figures["linear_range_ps"] <= 170
    assert figures["saturation_ok"] == 1
    assert figures["offset_ps"] == pytest.approx(-100, abs=0.5)
    assert figures["input_offset_ps"] == pytest.approx(100 / 6, abs=0.2)
    assert figures["delay_ns"] == pytest.approx(4.0 - 0.05, abs=0.01)
    assert figures["pass_gain"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pass_offset_ps"] == pytest.approx(5, abs=0.2)


def test_figures_half_gain_and_swapped_sign():
    half = amplifier.figures(synthetic_waves(bent(3.0, 0.0, 150e-12, 150e-12)), 1.8)
    assert half["gain"] == pytest.approx(3.0, rel=1e-3)
    swapped = amplifier.figures(synthetic_waves(bent(-6.0, 0.0, 150e-12, 150e-12)), 1.8)
    assert swapped["gain"] == pytest.approx(-6.0, rel=1e-3)
    assert swapped["saturation_ok"] == 0


@pytest.mark.parametrize("positive_end, negative_end", [(100e-12, 220e-12), (220e-12, 100e-12)])
def test_figures_range_is_the_shorter_side(positive_end, negative_end):
    figures = amplifier.figures(synthetic_waves(bent(6.0, 0.0, positive_end, negative_end)), 1.8)
    assert 90 <= figures["linear_range_ps"] <= 120


def test_figures_garbled():
    waves = synthetic_waves(bent(6.0, 0.0, 150e-12, 150e-12))
    flat = dict(waves, **{"v(ta_div)": np.zeros_like(waves["time"])})
    with pytest.raises(ValueError, match="ta_div"):
        amplifier.figures(flat, 1.8)
    missing = dict(waves)
    del missing["v(div_in)"]
    with pytest.raises(ValueError, match="div_in"):
        amplifier.figures(missing, 1.8)


def grid_table(positive_end, negative_end, gain=6.0, seed=5):
    """The bench's fine and mid inputs with up to 1 ps of solver scatter, through a bent transfer."""
    rng = np.random.default_rng(seed)
    delta_in = np.concatenate([np.arange(-22, 23, 2), np.arange(-260, 261, 20)]) * 1e-12
    delta_in = delta_in + rng.uniform(-1e-12, 1e-12, delta_in.size)
    return delta_in, bent(gain, -50e-12, positive_end, negative_end)(delta_in)


def test_widened_range_reads_a_scattered_grid():
    delta_in, delta_out = grid_table(150e-12, 150e-12)
    gain, linear_range = measure.gain_and_range(delta_in, delta_out, slack=5e-12)
    assert gain == pytest.approx(6.0, rel=1e-3)
    assert 130e-12 <= linear_range <= 170e-12
    # a span of three grid points loses one to the scatter without the room
    with pytest.raises(ValueError, match="at least 3 points"):
        measure.gain_and_range(delta_in, delta_out)


def test_widened_range_half_gain_and_sign():
    delta_in, delta_out = grid_table(150e-12, 150e-12, gain=3.0)
    assert measure.gain_and_range(delta_in, delta_out, slack=5e-12)[0] == pytest.approx(3.0, rel=1e-3)
    delta_in, delta_out = grid_table(150e-12, 150e-12)
    gain, linear_range = measure.gain_and_range(delta_in, -delta_out, slack=5e-12)
    assert gain == pytest.approx(-6.0, rel=1e-3)
    assert 130e-12 <= linear_range <= 170e-12


@pytest.mark.parametrize("ends", [(100e-12, 220e-12), (220e-12, 100e-12)], ids=["positive shorter", "negative shorter"])
def test_widened_range_takes_the_shorter_side(ends):
    delta_in, delta_out = grid_table(*ends)
    assert 90e-12 <= measure.gain_and_range(delta_in, delta_out, slack=5e-12)[1] <= 120e-12


@pytest.mark.parametrize(
    "change",
    [
        pytest.param(lambda x, y: (x[:-1], y), id="lengths"),
        pytest.param(lambda x, y: (np.where(np.arange(x.size) == 5, np.nan, x), y), id="nan"),
        pytest.param(lambda x, y: (x[np.abs(x) < 30e-12], y[np.abs(x) < 30e-12]), id="short of a span"),
    ],
)
def test_widened_range_garbled(change):
    delta_in, delta_out = change(*grid_table(150e-12, 150e-12))
    with pytest.raises(ValueError):
        measure.gain_and_range(delta_in, delta_out, slack=5e-12)


def test_widened_range_refuses_slack_of_half_a_span():
    with pytest.raises(ValueError, match="slack"):
        measure.gain_and_range(*grid_table(150e-12, 150e-12), slack=20e-12)
