from pathlib import Path

import numpy as np
import pytest

import loop

CASES = Path(__file__).parent / "cases"


def test_fit_finds_the_lock_voltage_of_a_known_curve():
    tunes = np.linspace(0.45, 1.25, 9)
    offsets = tunes - 0.85
    curve = 1.0e9 + 4e8 * offsets + 1e8 * offsets**2
    fit = loop.fit_curve(tunes, curve, target=1.1e9)
    assert fit["lock"] == pytest.approx(0.85 + (-4 + np.sqrt(20)) / 2, abs=1e-6)
    assert fit["kvco"] == pytest.approx(4e8 + 2e8 * (fit["lock"] - 0.85), rel=1e-6)
    assert fit["f0"] == pytest.approx(1e9, rel=1e-9)
    assert fit["residual"] < 1e-9


def test_fit_refuses_a_falling_or_short_curve():
    tunes = np.linspace(0.45, 1.25, 9)
    rising = 0.8e9 + 5e8 * (tunes - 0.45)
    with pytest.raises(loop.SimulationError):
        loop.fit_curve(tunes, rising[::-1])
    with pytest.raises(loop.SimulationError):
        loop.fit_curve(tunes[:4], rising[:4])
    with pytest.raises(loop.SimulationError):
        loop.fit_curve(tunes, rising, target=2e9)
    with pytest.raises(loop.SimulationError):
        loop.fit_curve(tunes, np.where(tunes > 1, np.nan, rising))


def test_nearest_band_compares_on_a_log_scale_in_both_orders():
    scan = np.linspace(0.5e9, 1.7e9, 16)
    scan[6], scan[7] = 0.95e9, 1.04e9
    assert loop.nearest_band(scan) == 7
    assert loop.nearest_band(scan[::-1]) == 8
    with pytest.raises(loop.SimulationError):
        loop.nearest_band(scan[:15])


def test_controls_set_divide_ratio_band_and_pump_code():
    text = loop.controls(1.8, band=5, code=58)
    level = {}
    for line in text.splitlines():
        words = line.split()
        if words[0].startswith("vset_") and not words[3].startswith("pwl"):
            level[words[0][5:]] = float(words[3])
    assert [level[f"p{bit}"] for bit in range(3)] == [0, 1.8, 0]
    assert [level[f"band{bit}"] for bit in range(4)] == [1.8, 0, 1.8, 0]
    assert sum(2**bit for bit in range(7) if level[f"pump{bit}"]) == 58
    assert level["through"] == 0 and level["enable"] == 1.8 and level["hold"] == 0
    clear = next(line for line in text.splitlines() if line.startswith("vset_clear"))
    assert clear.split()[3:5] == ["pwl(0", "1.8"] and clear.endswith(" 0)")


def test_top_body_swaps_blocks_for_stand_ins():
    oscillator = {"f0": 1e9, "k1": 4e8, "k2": 0.0, "k3": 0.0, "v0": 0.85}
    body = loop.top_body(("vco", "divider", "pfd"), oscillator)
    instances = {line.split()[0]: line.split() for line in body.splitlines() if line.startswith("x")}
    assert "xdivider" not in instances and "xvco" not in instances
    assert instances["xoscillator"][1:6] == ["vdd", "vss", "vtune", "osc", "div"]
    assert "ratio=20" in instances["xoscillator"]
    assert instances["xpfd"][-1] == "pfd_standin"
    assert instances["xta"][-1] == "ta"
    alone = loop.top_body(("vco",), oscillator)
    line = next(line for line in alone.splitlines() if line.startswith("xoscillator"))
    assert line.split()[4:6] == ["unused", "osc"] and "ratio=1" in line.split()


def test_top_body_refuses_a_lone_divider_or_an_unknown_block():
    with pytest.raises(loop.SimulationError):
        loop.top_body(("divider",))
    with pytest.raises(loop.SimulationError):
        loop.top_body(("vco",))
    with pytest.raises(loop.SimulationError):
        loop.top_body(("amplifier",))


def test_printed_values_reads_names_and_numbers_only():
    log = """Circuit: nunta seed
ibias = 5.934000e-01
xbias.beta_pbias = 1.02e+00
vcontrol#branch = -1.5e-09
seed_low = -2.1e-07
Warning: vdd = unknown
 note the line above is not a value
"""
    values = loop.printed_values(log)
    assert values["ibias"] == pytest.approx(0.5934)
    assert values["xbias.beta_pbias"] == pytest.approx(1.02)
    assert values["seed_low"] == pytest.approx(-2.1e-7)
    assert "warning: vdd" not in values and len(values) == 4


def test_seed_nodes_keeps_block_nets_and_the_oscillator_bias_only():
    values = {"ibias": 0.59, "vtune": 0.86, "osc": 0.9, "xbias.reference": 0.85, "xpump.source_gate": 0.78,
              "xpump.xleg0.internal": 0.1, "xvco.nbias": 0.5, "xvco.ring1": 0.9, "xta.start": 0.2,
              "vcontrol#branch": 1e-9}
    nodes = loop.seed_nodes(values, loop.SEED_BLOCKS)
    assert nodes == {"ibias": 0.59, "vtune": 0.86, "xbias.reference": 0.85, "xpump.source_gate": 0.78,
                     "xvco.nbias": 0.5}


def test_seed_lines_skip_stand_ins_and_the_preset_zero():
    nodes = {"ibias": 0.59, "vtune": 0.86, "xbias.reference": 0.85, "xvco.nbias": 0.5, "xfilter.zero": 0.86}
    text = loop.seed_lines(nodes, ("vco", "divider"), "xnunta.")
    assert ".ic v(xnunta.xbias.reference)=0.85" in text and ".ic v(xnunta.ibias)=0.59" in text
    assert "xvco" not in text and "vtune" not in text and "zero" not in text
    assert "v(xnunta.xvco.nbias)=0.5" in loop.seed_lines(nodes, (), "xnunta.")


def test_capacitances_split_the_pole_and_the_zero():
    # a source's branch current is the negative of the load's: 33 pF in all, 1 pF of it at vctrl
    low = -2 * np.pi * 1e3 * 34e-12
    high = -2 * np.pi * 50e6 * 1e-12
    split = loop.capacitances(low, high)
    assert split["vctrl"] == pytest.approx(1e-12)
    assert split["zero"] == pytest.approx(33e-12)
    with pytest.raises(loop.SimulationError):
        loop.capacitances(-low, high)
    with pytest.raises(loop.SimulationError):
        loop.capacitances(high * 1e-6, high)
    with pytest.raises(loop.SimulationError):
        loop.capacitances("nan", high)


def test_corrected_control_steps_toward_the_reference_period():
    # 20.02 ns divided at N = 20 is 0.999 GHz, 1 MHz slow, so 500 MHz/V asks 2 mV more
    assert loop.corrected_control(0.863, 20.02e-9, 500e6) == pytest.approx(0.863 + (1e9 - 20 / 20.02e-9) / 500e6)
    assert loop.corrected_control(0.863, 20.02e-9, 500e6) > 0.863
    assert loop.corrected_control(0.863, 19.98e-9, 500e6) < 0.863
    with pytest.raises(loop.SimulationError):
        loop.corrected_control(0.863, 20e-9, -5e8)


def test_pump_code_scales_against_the_measured_gain():
    assert loop.pump_code(400e6) == 58
    assert loop.pump_code(800e6) == 29
    assert loop.pump_code(200e6) == 116
    assert loop.pump_code(50e6) == 127
    with pytest.raises(loop.SimulationError):
        loop.pump_code(-4e8)


def test_controls_hold_the_detector_clear_without_a_reference():
    held = next(line for line in loop.controls(1.8, band=5, release=False).splitlines() if line.startswith("vset_clear"))
    assert held.split()[3] == "1.8"


def test_settling_stop_holds_the_counted_reference_edges():
    delay = 13.6e-9
    assert loop.settling_stop(14e-9, 50) == pytest.approx(1.004e-6)
    for cycles in (21, 50):
        stop = loop.settling_stop(delay, cycles)
        edges = delay + loop.REFERENCE_LAG + loop.REFERENCE_PERIOD * np.arange(cycles + 2)
        assert np.count_nonzero(edges < stop) == cycles
    with pytest.raises(loop.SimulationError):
        loop.settling_stop(delay, loop.LOCK_CYCLES)
    with pytest.raises(loop.SimulationError):
        loop.settling_stop(delay, 50.0)


def cycles_needed(path, margin=1.2, window=100e-12):
    """Reference edges until the model's error, scaled by the margin, stays inside the window, and the held ones."""
    errors = np.loadtxt(path, ndmin=2)[:, 1]
    outside = np.flatnonzero(np.abs(errors) * margin > window)
    assert outside.size and outside[-1] < errors.size - loop.LOCK_CYCLES
    return outside[-1] + 1 + loop.LOCK_CYCLES


def test_settling_count_covers_the_model_at_each_corner():
    # the model's phase steps from 1 ns on each corner's fit; fast settles last and sets the count
    needed = {corner: cycles_needed(CASES / f"loop_model_{corner}.txt") for corner in ("tt", "slow", "fast")}
    assert needed == {"tt": 45, "slow": 37, "fast": loop.SETTLING_CYCLES}
    # without the margin fast needs three cycles fewer
    assert cycles_needed(CASES / "loop_model_fast.txt", margin=1.0) == loop.SETTLING_CYCLES - 3


def test_raw_point_reads_the_first_and_last_point_of_each_node():
    values = loop.read_raw_point(CASES / "start_state.txt")
    assert values["div"] == 1.8 and values["xdivider.chain1"] == pytest.approx(6.22037e-7)
    assert values["xvco.ring1"] == 0.0
    assert "vdd#branch" not in values and "i(vdd)" not in values
    last = loop.read_raw_point(CASES / "start_state.txt", -1)
    assert last["div"] == 1.799 and last["xvco.ring1"] == 0.01 and last == loop.read_raw_point(CASES / "start_state.txt", 1)
    with pytest.raises(loop.SimulationError):
        loop.read_raw_point(CASES / "start_state.txt", 2)


def test_raw_point_refuses_a_short_or_garbled_file(tmp_path):
    text = (CASES / "start_state.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.split("Values:")[0] + "Values:\n 0\t0.0\n\t1.8\n")
    with pytest.raises(loop.SimulationError):
        loop.read_raw_point(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("6.220370000000e-07", "nan?x"))
    with pytest.raises(loop.SimulationError):
        loop.read_raw_point(garbled)
    with pytest.raises(loop.SimulationError):
        loop.read_raw_point(tmp_path / "missing.raw")


def test_seed_lines_take_the_divided_state_unless_the_oscillator_stands_in():
    nodes = {"xdivider.chain1": 0.1, "div": 1.8, "xvco.ring1": 0.0, "xbias.reference": 0.85}
    text = loop.seed_lines(nodes, (), "xnunta.")
    assert ".ic v(xnunta.xdivider.chain1)=0.1" in text and ".ic v(div)=1.8" in text
    stood_in = loop.seed_lines(nodes, ("vco", "divider"), "xnunta.")
    assert "xdivider" not in stood_in and "div)" not in stood_in and "ring1" not in stood_in


def test_starting_level_refuses_a_divided_clock_that_starts_elsewhere():
    table = {"v(div)": np.array([1.79, 0.0])}
    loop.starting_level(table, 1.8, 1.8, "run")
    with pytest.raises(loop.SimulationError):
        loop.starting_level(table, 0.0, 1.8, "run")
    with pytest.raises(loop.SimulationError):
        loop.starting_level({"v(div)": np.array([0.0, 1.8])}, 1.8, 1.8, "run")


def test_steady_edge_skips_a_short_first_cycle_in_either_order():
    # a short first cycle (slow corner): 2.0, 12.0, then whole periods
    edge, period = loop.steady_edge(np.array([2.035, 12.001, 32.005, 51.994, 71.99]) * 1e-9, "run")
    assert edge == pytest.approx(32.005e-9) and period == pytest.approx(19.989e-9)
    edge, period = loop.steady_edge(np.array([51.994, 2.035, 71.99, 32.005, 12.001]) * 1e-9, "run")
    assert edge == pytest.approx(32.005e-9)
    # whole periods from the start: the second edge is the first with a whole period before it
    edge, period = loop.steady_edge(np.array([6.0, 26.0, 46.02]) * 1e-9, "run")
    assert edge == pytest.approx(26e-9) and period == pytest.approx(20.02e-9)
    with pytest.raises(loop.SimulationError):
        loop.steady_edge(np.array([2.0, 12.0, 32.0]) * 1e-9, "run")
    with pytest.raises(loop.SimulationError):
        loop.steady_edge(np.array([6.0, 16.0, 26.0, 36.0]) * 1e-9, "run")
    with pytest.raises(loop.SimulationError):
        loop.steady_edge(np.array([]), "run")


def test_mean_period_of_eight_after_the_first_steady_edge():
    # a short first cycle, then whole periods of 20.01 ns
    edges = np.concatenate(([3.0e-9], 12.0e-9 + 20.01e-9 * np.arange(11)))
    assert loop.mean_period(edges, "run") == pytest.approx(20.01e-9, abs=1e-15)
    assert loop.mean_period(edges[::-1], "run") == pytest.approx(20.01e-9, abs=1e-15)
    # unequal periods: the mean of the eight after the steady edge at 32.01 ns
    uneven = np.array([2.0, 12.0, 32.0, 52.03, 71.99, 92.02, 112.0, 131.98, 152.01, 172.0, 192.04]) * 1e-9
    assert loop.mean_period(uneven, "run") == pytest.approx((192.04e-9 - 32.0e-9) / 8, abs=1e-15)


def test_mean_period_refuses_too_few_or_broken_periods():
    with pytest.raises(loop.SimulationError, match="8 needed"):
        loop.mean_period(12.0e-9 + 20e-9 * np.arange(8), "run")
    broken = 12.0e-9 + 20e-9 * np.arange(11)
    broken[6] += 3e-9
    with pytest.raises(loop.SimulationError, match="not all whole"):
        loop.mean_period(broken, "run")


def test_corrections_stop_inside_two_picoseconds():
    # the true gain is 0.8 of the fitted one, so each step leaves a fifth of the frequency error
    def period_at(control, last):
        return loop.RATIO / (loop.TARGET + 0.8 * 700e6 * (control - 0.84))
    history = loop.corrections(period_at, 0.80, 700e6, limit=4)
    assert len(history) > 2
    assert abs(history[-1][1] - loop.REFERENCE_PERIOD) <= 2e-12
    assert all(abs(period - loop.REFERENCE_PERIOD) > 2e-12 for _, period in history[:-1])
    assert [control for control, _ in history] == sorted(control for control, _ in history)
    # from above the lock voltage the steps fall
    falling = loop.corrections(period_at, 0.88, 700e6, limit=4)
    assert [control for control, _ in falling] == sorted((control for control, _ in falling), reverse=True)
    # a period already inside needs no step
    assert len(loop.corrections(lambda control, last: 20.001e-9, 0.84, 700e6)) == 1


def test_corrections_stop_after_their_limit_and_mark_the_last_run():
    calls = []

    def period_at(control, last):
        calls.append(last)
        return 19.9e-9
    history = loop.corrections(period_at, 0.84, 700e6, limit=1)
    # a short period is a fast oscillator, so the step lowers vctrl
    assert len(history) == 2 and history[1][0] < history[0][0]
    assert calls == [False, True]
    calls.clear()
    assert len(loop.corrections(period_at, 0.84, 700e6, limit=3)) == 4
    assert calls == [False, False, False, True]


def test_correction_judged_about_its_null_within_the_static_error():
    errors = np.array([90, 60, 30, 0, -30, -60]) * 1e-12
    ok, null, slope = loop.judged_correction(errors, 0.02e3 * (errors - 10e-12))
    assert ok and null == pytest.approx(10e-12) and slope == pytest.approx(20.0)
    # a null beyond 120 ps fails though every sign follows it
    wide = errors + 150e-12
    ok, null, _ = loop.judged_correction(wide, 0.02e3 * (wide - 150e-12))
    assert not ok and null == pytest.approx(150e-12)
    ok, _, _ = loop.judged_correction(-wide, 0.02e3 * (-wide + 150e-12))
    assert not ok
    # a charge against the error fails
    ok, _, slope = loop.judged_correction(errors, -0.02e3 * errors)
    assert not ok and slope < 0


def window_points(text):
    line = " ".join(part.lstrip("+ ") for part in text.splitlines() if part.startswith(("vfine_window", "+")))
    fields = line[line.index("pwl(") + 4:line.index(")")].split()
    return np.array([float(value) for value in fields[0::2]]), np.array([float(value) for value in fields[1::2]])


def test_fine_clock_runs_fast_in_the_window_about_each_edge():
    first = 14.06e-9
    text = loop.fine_clock(first, 3, 10e-12)
    times, levels = window_points(text)
    assert times[0] == 0 and levels[0] == 0
    assert np.all(np.diff(times) > 0)
    corners = times[1:].reshape(3, 4)
    for cycle, corner in enumerate(corners):
        edge = first + cycle * loop.REFERENCE_PERIOD
        assert corner[1] == pytest.approx(edge + loop.FINE_WINDOW[0], abs=1e-15)
        assert corner[2] == pytest.approx(edge + loop.FINE_WINDOW[1], abs=1e-15)
        assert corner[0] == pytest.approx(corner[1] - loop.FINE_RAMP, abs=1e-15)
    assert list(levels[1:5]) == [0, 1, 1, 0]
    # one clock cycle a fine step at the window's level of 1
    assert "freq_array=[1e+08 1.000000e+11]" in text and "cntl_array=[0 1]" in text
    assert "freq_array=[1e+08 2.000000e+11]" in loop.fine_clock(first, 3, 5e-12)
    for step in (0, -10e-12, 12e-9, float("nan")):
        with pytest.raises(loop.SimulationError):
            loop.fine_clock(first, 3, step)
    with pytest.raises(loop.SimulationError):
        loop.fine_clock(1.5e-9, 3, 10e-12)


def test_tail_starts_after_the_undershoot_and_inside_the_window():
    errors = np.array([900, 600, 300, 120, -40, -130, -90, -60, -40, -30, -25]) * 1e-12
    # the undershoot at -130 ps leaves the window, so the tail starts after it
    assert loop.tail_start(errors) == 6
    # inside the window the undershoot still bounds the start
    assert loop.tail_start(errors * 0.5) == 6
    # no zero crossing: the start is the first cycle inside for good
    assert loop.tail_start(np.array([900, 400, 150, 90, 60, 40, 30]) * 1e-12) == 3
    with pytest.raises(ValueError):
        loop.tail_start(np.array([900, np.nan, 30]) * 1e-12)


def test_tail_figures_of_a_known_tail_and_a_short_one():
    settle = np.array([900, 600, 300, 120, -40, -130]) * 1e-12
    cycles = np.arange(30)
    errors = np.concatenate((settle, -20e-12 - 80e-12 * np.exp(-cycles * loop.REFERENCE_PERIOD / 590e-9)))
    figures = loop.tail_figures(errors)
    assert figures["final_fit_ps"] == pytest.approx(-20, abs=1e-4)
    assert figures["tail_tau_ns"] == pytest.approx(590, rel=1e-5)
    assert figures["tail_cycles"] == 30
    with pytest.raises(ValueError):
        loop.tail_figures(errors[:6 + loop.TAIL_CYCLES - 1])


def test_step_gate_holds_back_the_lock_and_agreement_figures(monkeypatch, capsys):
    monkeypatch.setattr(loop, "STEP_CHECKED", ("tt",))
    assert loop.step_checked("locked", "tt") and loop.step_checked("settling_error_pct", "tt")
    assert not loop.step_checked("locked", "fast")
    assert not loop.step_checked("settling_error_pct", "slow")
    assert loop.step_checked("initial_error_ps", "fast")
    assert "not shown converged at fast" in capsys.readouterr().err
