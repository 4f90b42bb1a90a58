import numpy as np
import pytest

import amplifier
import measure


WARM_INPUTS = (-300e-12,)


def test_programmed_plan():
    wanted = amplifier.programmed() * 1e12
    assert np.allclose(wanted[0:3], [-2000, -1000, -500])
    assert np.allclose(wanted[3:17], np.arange(-260, 261, 40))
    assert np.allclose(wanted[17:19], [-40, 40])
    assert np.allclose(wanted[19:22], [500, 1000, 2000])
    # the positive inputs rise to the last cycle, which holds the largest
    positive = wanted[amplifier.sweeps(wanted * 1e-12)["positive_knee"].start:]
    assert np.all(np.diff(positive) > 0)


def test_sweeps_splits_by_count_and_keeps_the_order():
    delta = amplifier.programmed()
    ranges = amplifier.sweeps(delta)
    assert list(ranges) == [sweep[0] for sweep in amplifier.SWEEPS]
    assert [delta[part].size for part in ranges.values()] == [1, 2, 14, 2, 2, 1]
    assert delta[ranges["negative"]] == pytest.approx([-2e-9])
    assert delta[ranges["negative_knee"]] == pytest.approx([-1e-9, -500e-12])
    assert delta[ranges["positive_knee"]] == pytest.approx([500e-12, 1e-9])
    assert delta[ranges["positive"]] == pytest.approx([2e-9])


def test_sweeps_accepts_a_residual_offset_and_solver_scatter():
    rng = np.random.default_rng(7)
    delta = amplifier.programmed() - 1.5e-12 + rng.uniform(-1e-12, 1e-12, 22)
    ranges = amplifier.sweeps(delta)
    assert [(part.start, part.stop) for part in ranges.values()] == [(0, 1), (1, 3), (3, 17), (17, 19), (19, 21),
                                                                     (21, 22)]
    assert delta[ranges["grid"]] * 1e12 == pytest.approx(np.arange(-260, 261, 40), abs=2.5)
    assert delta[ranges["pass"]] * 1e12 == pytest.approx([-40, 40], abs=2.5)


@pytest.mark.parametrize(
    "change",
    [
        pytest.param(lambda x: x * 2, id="doubled"),
        pytest.param(lambda x: -x, id="swapped sign"),
        pytest.param(lambda x: x + 6e-12, id="off centre"),
        pytest.param(lambda x: np.roll(x, 1), id="shifted by a cycle"),
    ],
)
def test_sweeps_refuses_a_misplaced_input(change):
    with pytest.raises(ValueError, match="programmed"):
        amplifier.sweeps(change(amplifier.programmed()))


def test_sweeps_refuses_a_missing_cycle():
    with pytest.raises(ValueError, match="21 measured inputs, 22 programmed"):
        amplifier.sweeps(amplifier.programmed()[:-1])


def square_edges(time, rises, width=2e-9):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.8
    return wave


def test_cycle_edges_takes_one_edge_a_node_a_cycle_after_warm_up():
    cycles = amplifier.WARM_UP + sum(sweep[3] for sweep in amplifier.SWEEPS)
    references = 3.3e-9 + 20e-9 * np.arange(cycles)
    time = np.arange(0, references[-1] + 9e-9, 2e-12)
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
    # an output that misses a cycle, as the extracted amplifier at slow did with 12 ns cycles
    skipped = dict(waves, **{"v(ta_div)": square_edges(time, np.delete(references, 9) + 3e-9 + 6 * lag)})
    with pytest.raises(ValueError, match="ta_div has 0 rising edges in cycle 9"):
        amplifier.cycle_edges(skipped, 1.8)


def synthetic_waves(transfer, pass_transfer=lambda x: x + 5e-12, vdd=1.8, scatter=0.4e-12):
    """Ramp edges one every 20 ns with a known output difference, exact at mid-supply, inputs scattered as by the
    solver."""
    delta_in = np.concatenate([WARM_INPUTS, amplifier.programmed()])
    delta_in = delta_in + np.random.default_rng(11).uniform(-scatter, scatter, delta_in.size)
    in_pass = np.zeros(delta_in.size, dtype=bool)
    part = amplifier.sweeps(amplifier.programmed())["pass"]
    in_pass[amplifier.WARM_UP + part.start:amplifier.WARM_UP + part.stop] = True
    references = 3.3e-9 + 20e-9 * np.arange(delta_in.size)
    delta_out = np.where(in_pass, pass_transfer(delta_in), transfer(delta_in))
    rises = {"ref_in": references, "div_in": references + delta_in,
             "ta_ref": references + 4e-9, "ta_div": references + 4e-9 + delta_out}
    ramp = 1e-12
    waves = {}
    for node, times in rises.items():
        corners = np.concatenate([times - ramp, times + ramp, times + 5e-9, times + 5e-9 + 2 * ramp])
        levels = np.concatenate([np.zeros(times.size), np.full(2 * times.size, vdd), np.zeros(times.size)])
        order = np.argsort(corners, kind="stable")
        waves[node] = (corners[order], levels[order])
    time = np.unique(np.concatenate([[0.0, references[-1] + 9e-9]] + [t for t, _ in waves.values()]))
    result = {"time": time}
    for node, (t, v) in waves.items():
        result[f"v({node})"] = np.interp(time, t, v)
    return result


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
    # the grid's span from 140 to 180 ps bends
    assert figures["linear_range_ps"] == pytest.approx(140, abs=1)
    assert figures["saturation_ok"] == 1
    assert figures["offset_ps"] == pytest.approx(-100, abs=0.5)
    assert figures["input_offset_ps"] == pytest.approx(100 / 6, abs=0.2)
    assert figures["delay_ns"] == pytest.approx(4.0 - 0.05, abs=0.01)
    assert figures["pass_gain"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pass_offset_ps"] == pytest.approx(5, abs=0.2)
    # unity slope past 150 ps from 6 * 150 ps, less the offset
    assert figures["output_minus_1000_ps"] == pytest.approx(-1850, abs=1)
    assert figures["output_minus_500_ps"] == pytest.approx(-1350, abs=1)
    assert figures["output_plus_500_ps"] == pytest.approx(1150, abs=1)
    assert figures["output_plus_1000_ps"] == pytest.approx(1650, abs=1)


def test_figures_read_the_end_of_the_grid():
    figures = amplifier.figures(synthetic_waves(bent(5.5, 0.0, 700e-12, 700e-12)), 1.8)
    assert figures["linear_range_ps"] == pytest.approx(260, abs=1)
    assert figures["saturation_ok"] == 1


def test_figures_half_gain_and_swapped_sign():
    half = amplifier.figures(synthetic_waves(bent(3.0, 0.0, 150e-12, 150e-12)), 1.8)
    assert half["gain"] == pytest.approx(3.0, rel=1e-3)
    assert half["linear_range_ps"] == pytest.approx(140, abs=1)
    swapped = amplifier.figures(synthetic_waves(bent(-6.0, 0.0, 150e-12, 150e-12)), 1.8)
    assert swapped["gain"] == pytest.approx(-6.0, rel=1e-3)
    assert swapped["saturation_ok"] == 0


def test_figures_pass_through_doubled_and_reversed():
    doubled = amplifier.figures(synthetic_waves(bent(6.0, 0.0, 700e-12, 700e-12), lambda x: 2 * x), 1.8)
    assert doubled["pass_gain"] == pytest.approx(2.0, abs=2e-3)
    reversed_pass = amplifier.figures(synthetic_waves(bent(6.0, 0.0, 700e-12, 700e-12), lambda x: -x), 1.8)
    assert reversed_pass["pass_gain"] == pytest.approx(-1.0, abs=1e-3)


def test_figures_refuse_swapped_inputs():
    waves = synthetic_waves(bent(6.0, 0.0, 700e-12, 700e-12))
    swapped = dict(waves, **{"v(ref_in)": waves["v(div_in)"], "v(div_in)": waves["v(ref_in)"]})
    with pytest.raises(ValueError, match="programmed"):
        amplifier.figures(swapped, 1.8)


@pytest.mark.parametrize("point", [-2e-9, -1e-9, -500e-12, -220e-12, 260e-12, 500e-12, 1e-9, 2e-9])
def test_figures_saturation_sees_one_point(point):
    def transfer(x):
        y = bent(6.0, 0.0, 700e-12, 700e-12)(x)
        return np.where(np.abs(x - point) < 10e-12, -y, y)

    figures = amplifier.figures(synthetic_waves(transfer), 1.8)
    assert figures["saturation_ok"] == 0
    assert figures["gain"] == pytest.approx(6.0, rel=1e-3)
    if abs(point) > 260e-12:
        assert figures["linear_range_ps"] == pytest.approx(260, abs=1)


@pytest.mark.parametrize("point, name, output", [(500e-12, "output_plus_500_ps", -3000),
                                                 (-1e-9, "output_minus_1000_ps", 4500)])
def test_figures_fold_at_a_knee_point_alone(point, name, output):
    def transfer(x):
        y = bent(6.0, 0.0, 700e-12, 700e-12)(x)
        return np.where(np.abs(x - point) < 10e-12, -y, y)

    figures = amplifier.figures(synthetic_waves(transfer), 1.8)
    assert figures["saturation_ok"] == 0
    assert figures[name] == pytest.approx(output, abs=3)


def test_figures_knee_point_missing_or_garbled():
    waves = synthetic_waves(bent(6.0, 0.0, 700e-12, 700e-12))
    time = waves["time"]
    # the +500 ps cycle, the 20th after warm-up, without its divided output edge
    cycle = amplifier.WARM_UP + 19
    start = 3.3e-9 + 20e-9 * cycle - amplifier.LEAD
    lost = dict(waves, **{"v(ta_div)": np.where((time > start) & (time < start + 20e-9), 0.0,
                                                waves["v(ta_div)"])})
    with pytest.raises(ValueError, match=f"ta_div has 0 rising edges in cycle {cycle}"):
        amplifier.figures(lost, 1.8)
    # the -1 ns cycle's divided edge moved 30 ps off its place
    cycle = amplifier.WARM_UP + 1
    reference = 3.3e-9 + 20e-9 * cycle
    moved = (time > reference - 2e-9) & (time < reference + 4e-9)
    shifted = dict(waves, **{"v(div_in)": np.where(moved, np.interp(time - 30e-12, time, waves["v(div_in)"]),
                                                   waves["v(div_in)"])})
    with pytest.raises(ValueError, match="-1000 ps programmed"):
        amplifier.figures(shifted, 1.8)
    # a plan without the knee points
    short = tuple(sweep for sweep in amplifier.SWEEPS if not sweep[0].endswith("knee"))
    with pytest.raises(ValueError, match="point"):
        measure.saturation_ok(np.concatenate([first + step * np.arange(cycles) for _, first, step, cycles in short]),
                              np.ones(18), high=2e-9 + amplifier.PLACE, points=amplifier.SATURATION_POINTS,
                              slack=amplifier.PLACE)


@pytest.mark.parametrize("positive_end, negative_end", [(100e-12, 220e-12), (220e-12, 100e-12)])
def test_figures_range_is_the_shorter_side(positive_end, negative_end):
    figures = amplifier.figures(synthetic_waves(bent(6.0, 0.0, positive_end, negative_end)), 1.8)
    assert figures["linear_range_ps"] == pytest.approx(100, abs=1)


def test_figures_garbled():
    waves = synthetic_waves(bent(6.0, 0.0, 150e-12, 150e-12))
    flat = dict(waves, **{"v(ta_div)": np.zeros_like(waves["time"])})
    with pytest.raises(ValueError, match="ta_div"):
        amplifier.figures(flat, 1.8)
    missing = dict(waves)
    del missing["v(div_in)"]
    with pytest.raises(ValueError, match="div_in"):
        amplifier.figures(missing, 1.8)
    nan = dict(waves, **{"v(ta_ref)": np.where(waves["time"] > 100e-9, np.nan, waves["v(ta_ref)"])})
    with pytest.raises(ValueError):
        amplifier.figures(nan, 1.8)


def test_figures_from_a_waveform_file(tmp_path, monkeypatch, capsys):
    waves = synthetic_waves(bent(6.0, -100e-12, 700e-12, 700e-12))
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(tmp_path / "amplifier_waves.txt", table, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    measure.run_post("amplifier", "amplifier_waves.txt", amplifier.figures)
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    known = {"gain": (6.0, 0.006), "linear_range_ps": (260, 1), "saturation_ok": (1, 0), "offset_ps": (-100, 0.5),
             "input_offset_ps": (100 / 6, 0.2), "delay_ns": (3.95, 0.01), "pass_gain": (1.0, 1e-3),
             "pass_offset_ps": (5, 0.2), "output_minus_1000_ps": (-4600, 1), "output_minus_500_ps": (-3100, 3),
             "output_plus_500_ps": (2900, 3), "output_plus_1000_ps": (4400, 1)}
    assert set(printed) == set(known)
    for name, (value, tolerance) in known.items():
        assert printed[name] == pytest.approx(value, abs=tolerance), name
    lines = (tmp_path / "amplifier_waves.txt").read_text().splitlines()
    (tmp_path / "amplifier_waves.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SystemExit):
        measure.run_post("amplifier", "amplifier_waves.txt", amplifier.figures)
    assert "reference edges" in capsys.readouterr().err


def grid_inputs(seed=5, scatter=1e-12):
    """The deck's grid, -260 to +260 ps in 40 ps, with solver scatter."""
    rng = np.random.default_rng(seed)
    return np.arange(-260, 261, 40) * 1e-12 + rng.uniform(-scatter, scatter, 14)


def test_grid_range_known_answer_both_signs():
    delta_in = grid_inputs()
    gain, linear_range = amplifier.grid_range(delta_in, bent(5.5, -80e-12, 150e-12, 150e-12)(delta_in))
    assert gain == pytest.approx(5.5, rel=1e-9)
    assert linear_range == pytest.approx(140e-12, abs=1.5e-12)
    gain, linear_range = amplifier.grid_range(delta_in, -bent(5.5, -80e-12, 150e-12, 150e-12)(delta_in))
    assert gain == pytest.approx(-5.5, rel=1e-9)
    assert linear_range == pytest.approx(140e-12, abs=1.5e-12)


@pytest.mark.parametrize("ends, reach", [((100e-12, 900e-12), 100e-12), ((900e-12, 100e-12), 100e-12),
                                         ((900e-12, 900e-12), 260e-12)], ids=["positive", "negative", "neither"])
def test_grid_range_takes_the_shorter_side(ends, reach):
    delta_in = grid_inputs()
    assert amplifier.grid_range(delta_in, bent(6.0, 0.0, *ends)(delta_in))[1] == pytest.approx(reach, abs=1.5e-12)


@pytest.mark.parametrize("factor, reach", [(0.89, 60e-12), (0.91, 260e-12), (1.09, 260e-12), (1.11, 60e-12)])
def test_grid_range_tolerance_of_one_span(factor, reach):
    delta_in = np.arange(-260, 261, 40) * 1e-12
    delta_out = 6.0 * delta_in
    # the span from +60 to +100 ps alone takes another slope
    delta_out[9:] += (factor - 1) * 6.0 * 40e-12
    assert amplifier.grid_range(delta_in, delta_out)[1] == pytest.approx(reach, abs=1e-15)


@pytest.mark.parametrize(
    "change",
    [
        pytest.param(lambda x, y: (x[1:], y[1:]), id="one side short"),
        pytest.param(lambda x, y: (x * 2, y), id="doubled grid"),
        pytest.param(lambda x, y: (x + 20e-12, y), id="no middle span"),
        pytest.param(lambda x, y: (x[::-1], y[::-1]), id="reversed"),
        pytest.param(lambda x, y: (x[:7], y[:7]), id="half"),
    ],
)
def test_grid_range_garbled(change):
    delta_in = grid_inputs()
    with pytest.raises(ValueError):
        amplifier.grid_range(*change(delta_in, bent(6.0, 0.0, 900e-12, 900e-12)(delta_in)))


def grid_table(positive_end, negative_end, gain=6.0, seed=5):
    """A 2 ps grid to ±22 ps and a 20 ps grid to ±260 ps with up to 1 ps of solver scatter, through a bent
    transfer, for the sliding spans of measure.gain_and_range."""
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
