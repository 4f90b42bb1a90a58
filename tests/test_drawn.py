import numpy as np
import pytest

import drawn


def square_edges(time, rises, width=2e-9):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.8
    return wave


def sweep_waves(gain, offset=0.0, cycles=drawn.CYCLES, start=drawn.FIRST):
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


def ramp_edges(time, rises, width=1e-9, ramp=50e-12):
    """Pulses whose linear 50 ps edges cross mid-supply at the given times, exact under interpolation."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((rise + width - time) / ramp + 0.5, 0, 1)
        wave = np.maximum(wave, 1.8 * np.minimum(up, down))
    return wave


def through_wave(time, references, schedule=drawn.SCHEDULE, delay=0.3e-9, ramp=150e-12):
    """through as the deck drives it, crossing mid-supply delay after each switch cycle's falling reference edge."""
    wave = np.zeros_like(time)
    level = 0.0
    for index, (_, _, case) in enumerate(schedule):
        if case != "switch":
            continue
        moment = references[drawn.CYCLES + index] + 9e-9 + delay
        step = np.clip((time - moment) / ramp + 0.5, 0, 1)
        wave += 1.8 * step * (1 if level == 0 else -1)
        level = 1.8 - level
    return wave


def full_waves(drop=(), extra=(), flip=(), inputs=None, cycles=drawn.ALL_CYCLES, end=None, switch_delay=0.3e-9):
    """The gain sweep at a gain of 6, then the full period with outputs 1.5 ns after their inputs and the
    divided output 0.3 ns further out, or six times the input under 1 ns. drop takes a (node, cycle) output edge
    away, extra adds one 5 ns after it, flip puts the output that should come first 0.5 ns after the other, and
    inputs sets the input difference of a cycle."""
    references = 5e-9 + drawn.PERIOD * np.arange(cycles)
    delta_in = np.concatenate((drawn.FIRST + drawn.STEP * np.arange(drawn.CYCLES),
                               [lag for lag, _, _ in drawn.SCHEDULE]))[:cycles]
    for cycle, value in (inputs or {}).items():
        delta_in[cycle] = value
    delay = 1.5e-9
    ref_out = references + delay
    div_out = references + delta_in + delay + np.where(np.abs(delta_in) < 1e-9, 5 * delta_in,
                                                         0.3e-9 * np.sign(delta_in))
    for cycle in flip:
        if delta_in[cycle] > 0:
            ref_out[cycle] = div_out[cycle] + 0.5e-9
        else:
            div_out[cycle] = ref_out[cycle] + 0.5e-9
    outputs = {"ta_ref": ref_out, "ta_div": div_out}
    for node, cycle in extra:
        outputs[node] = np.sort(np.append(outputs[node], outputs[node][cycle] + 5e-9))
    for node, cycle in drop:
        outputs[node] = np.delete(outputs[node], np.flatnonzero(outputs[node] == ref_out[cycle] if node == "ta_ref"
                                                                else outputs[node] == div_out[cycle]))
    stop = references[-1] + 20e-9 if end is None else end
    time = np.arange(0, stop, 2e-12)
    return {"time": time, "v(ref_in)": ramp_edges(time, references, width=9e-9),
            "v(div_in)": ramp_edges(time, references + delta_in, width=9e-9),
            "v(through)": through_wave(time, references, delay=switch_delay),
            "v(ta_ref)": ramp_edges(time, outputs["ta_ref"]), "v(ta_div)": ramp_edges(time, outputs["ta_div"])}


def full_result(waves):
    return drawn.full_period(drawn.full_period_cycles(waves, 1.8))


# cycles of the schedule: the sweeps by programmed lag, and the switches in order
AMPLIFY = {lag: drawn.CYCLES + index for index, (lag, mode, case) in enumerate(drawn.SCHEDULE)
           if case == "sweep" and mode == "amplify"}
PASS = {lag: drawn.CYCLES + index for index, (lag, mode, case) in enumerate(drawn.SCHEDULE)
        if case == "sweep" and mode == "pass"}
SWITCH = [drawn.CYCLES + index for index, (_, _, case) in enumerate(drawn.SCHEDULE) if case == "switch"]
AFTER = SWITCH[-1] + 1


def test_a_full_period_that_passes():
    waves = full_waves()
    rows = drawn.full_period_cycles(waves, 1.8)
    assert len(rows) == len(drawn.SCHEDULE) == 2 * len(drawn.LAGS) + 5
    assert [row["mode"] for row in rows] == (["amplify"] * 9 + ["pass"] * 9 + ["amplify", "pass", "amplify"])
    assert rows[0]["delta_in"] == pytest.approx(8.75e-9, abs=5e-12)
    assert rows[0]["delta_out"] == pytest.approx(9.05e-9, abs=5e-12)
    assert rows[7]["delta_out"] == pytest.approx(-9.05e-9, abs=5e-12)
    result = drawn.all_figures(waves, 1.8)
    assert result["full_period_ok"] == 1
    assert result["mode_changes_ok"] == 1
    for name in ("ta_ref_missing", "ta_ref_extra", "ta_div_missing", "ta_div_extra", "wrong_sign"):
        assert result[name] == 0
    assert result["lag_recovered_ns"] == pytest.approx(8.75)
    assert result["early_passed_ns"] == pytest.approx(8.75)
    assert result["switch_delay_ps"] == pytest.approx(300, abs=2)
    assert result["gain"] == pytest.approx(6.0, rel=0.01)
    assert result["delay_ns"] == pytest.approx(1.5, abs=0.01)


def test_the_mode_changes_are_parsed():
    rows = {row["cycle"]: row for row in drawn.full_period_cycles(full_waves(switch_delay=0.45e-9), 1.8)}
    assert SWITCH == [15, 24, 25, 26]
    assert [rows[cycle]["mode"] for cycle in SWITCH] == ["amplify", "pass", "amplify", "pass"]
    assert [rows[cycle]["case"] for cycle in SWITCH + [AFTER]] == ["switch"] * 4 + ["after"]
    expected = [150e-12, -150e-12, 2e-9, 2e-9]
    assert [rows[cycle]["delta_in"] for cycle in SWITCH] == pytest.approx(expected, abs=5e-12)
    # the near-lock outputs at six times the input keep its sign
    assert rows[SWITCH[0]]["delta_out"] == pytest.approx(900e-12, abs=5e-12)
    assert rows[SWITCH[1]]["delta_out"] == pytest.approx(-900e-12, abs=5e-12)
    for cycle in SWITCH:
        assert rows[cycle]["switch"] == pytest.approx(0.45e-9, abs=3e-12)
    assert np.isnan(rows[AFTER]["switch"])
    assert np.isnan(rows[SWITCH[0] + 1]["switch"])


@pytest.mark.parametrize("cycle", SWITCH + [SWITCH[0] + 1, SWITCH[1] + 1, AFTER])
def test_a_missing_edge_in_a_mode_change_fails(cycle):
    for node in ("ta_ref", "ta_div"):
        result = full_result(full_waves(drop=[(node, cycle)]))
        assert result["full_period_ok"] == 0
        assert result["mode_changes_ok"] == 0
        assert result[f"{node}_missing"] == 1


@pytest.mark.parametrize("cycle", SWITCH + [AFTER])
def test_an_extra_edge_in_a_mode_change_fails(cycle):
    for node, other in (("ta_ref", "ta_div"), ("ta_div", "ta_ref")):
        result = full_result(full_waves(extra=[(node, cycle)]))
        assert result["full_period_ok"] == 0
        assert result["mode_changes_ok"] == 0
        assert (result[f"{node}_extra"], result[f"{other}_extra"], result[f"{node}_missing"]) == (1, 0, 0)


@pytest.mark.parametrize("cycle", SWITCH + [AFTER])
def test_a_wrong_sign_in_a_mode_change_fails(cycle):
    result = full_result(full_waves(flip=[cycle]))
    assert result["full_period_ok"] == 0
    assert result["mode_changes_ok"] == 0
    assert result["wrong_sign"] == 1
    # the sweeps' figures do not take the mode changes
    assert result["lag_recovered_ns"] == pytest.approx(8.75)
    assert result["early_passed_ns"] == pytest.approx(8.75)


def test_a_fault_in_a_sweep_leaves_the_mode_changes():
    result = full_result(full_waves(flip=[AMPLIFY[3.75e-9]]))
    assert (result["full_period_ok"], result["mode_changes_ok"]) == (0, 1)


def test_a_near_lock_input_inside_the_offset_fails():
    with pytest.raises(ValueError, match="sign is not defined"):
        drawn.full_period_cycles(full_waves(inputs={SWITCH[0]: 60e-12}), 1.8)
    with pytest.raises(ValueError, match="sign is not defined"):
        drawn.full_period_cycles(full_waves(inputs={SWITCH[1]: -60e-12}), 1.8)


def test_a_wrong_or_missing_switch_fails():
    waves = full_waves()
    del waves["v(through)"]
    with pytest.raises(ValueError, match="through"):
        drawn.full_period_cycles(waves, 1.8)
    with pytest.raises(ValueError, match="within"):
        drawn.full_period_cycles(full_waves(switch_delay=1.5e-9), 1.8)
    with pytest.raises(ValueError, match="within"):
        drawn.full_period_cycles(full_waves(switch_delay=-0.2e-9), 1.8)
    # a switch before the reference edge of its cycle, in the cycle before
    with pytest.raises(ValueError, match="within"):
        drawn.full_period_cycles(full_waves(switch_delay=-9.5e-9), 1.8)
    # a glitch adds two crossings
    waves = full_waves()
    time = waves["time"]
    waves["v(through)"][(time > 200e-9) & (time < 201e-9)] = 1.8
    with pytest.raises(ValueError, match="crosses mid-supply 6 times"):
        drawn.full_period_cycles(waves, 1.8)
    # through inverted
    waves = full_waves()
    waves["v(through)"] = 1.8 - waves["v(through)"]
    with pytest.raises(ValueError, match="leaves pass in cycle 15"):
        drawn.full_period_cycles(waves, 1.8)
    # through held low
    waves = full_waves()
    waves["v(through)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="0 times"):
        drawn.full_period_cycles(waves, 1.8)


def test_a_missing_reference_output_fails_and_sets_the_recovered_lag():
    # the cycle after 3.75 ns of lag loses its reference output
    result = full_result(full_waves(drop=[("ta_ref", AMPLIFY[1.25e-9])]))
    assert result["full_period_ok"] == 0
    assert result["ta_ref_missing"] == 1
    assert result["ta_div_missing"] == 0
    assert result["lag_recovered_ns"] == pytest.approx(1.25)
    # the cycle after 8.75 ns of lag, in pass-through
    result = full_result(full_waves(drop=[("ta_ref", PASS[6.25e-9])]))
    assert result["full_period_ok"] == 0
    assert result["ta_ref_missing"] == 1
    assert result["lag_recovered_ns"] == pytest.approx(6.25)
    # both: the smaller lag sets the figure
    result = full_result(full_waves(drop=[("ta_ref", PASS[6.25e-9]), ("ta_ref", AMPLIFY[1.25e-9])]))
    assert result["ta_ref_missing"] == 2
    assert result["lag_recovered_ns"] == pytest.approx(1.25)


def test_a_missing_divided_output_sets_the_passed_early_edge():
    result = full_result(full_waves(drop=[("ta_div", PASS[-8.75e-9])]))
    assert result["full_period_ok"] == 0
    assert result["ta_div_missing"] == 1
    assert result["ta_ref_missing"] == 0
    assert result["early_passed_ns"] == pytest.approx(6.25)
    result = full_result(full_waves(drop=[("ta_div", AMPLIFY[-3.75e-9])]))
    assert result["early_passed_ns"] == pytest.approx(1.25)
    # the cycle after the lost one keeps its own edge
    assert result["ta_div_missing"] == 1


def test_an_extra_edge_fails():
    result = full_result(full_waves(extra=[("ta_div", AMPLIFY[-1.25e-9])]))
    assert result["full_period_ok"] == 0
    assert (result["ta_div_extra"], result["ta_ref_extra"], result["ta_div_missing"]) == (1, 0, 0)
    result = full_result(full_waves(extra=[("ta_ref", PASS[3.75e-9])]))
    assert result["full_period_ok"] == 0
    assert (result["ta_ref_extra"], result["ta_div_extra"], result["ta_ref_missing"]) == (1, 0, 0)


def test_a_wrong_sign_fails():
    result = full_result(full_waves(flip=[AMPLIFY[6.25e-9]]))
    assert result["full_period_ok"] == 0
    assert result["wrong_sign"] == 1
    assert result["ta_ref_missing"] + result["ta_div_missing"] == 0
    result = full_result(full_waves(flip=[PASS[-1.25e-9], PASS[-6.25e-9]]))
    assert result["wrong_sign"] == 2
    assert result["early_passed_ns"] == 0


def test_swapped_outputs_fail_the_full_period():
    waves = full_waves()
    waves["v(ta_ref)"], waves["v(ta_div)"] = waves["v(ta_div)"], waves["v(ta_ref)"]
    assert full_result(waves)["full_period_ok"] == 0


def test_a_broken_full_period_input_fails():
    waves = full_waves()
    del waves["v(ta_ref)"]
    with pytest.raises(ValueError, match="ta_ref"):
        drawn.full_period_cycles(waves, 1.8)
    with pytest.raises(ValueError, match="reference edges"):
        drawn.full_period_cycles(full_waves(cycles=drawn.ALL_CYCLES - 1), 1.8)
    with pytest.raises(ValueError, match="end"):
        drawn.full_period_cycles(full_waves(end=5e-9 + drawn.PERIOD * (drawn.ALL_CYCLES - 1) + 10e-9), 1.8)
    # a divided input away from its programmed place
    waves = full_waves()
    waves["v(div_in)"] = np.roll(waves["v(div_in)"], 500)
    with pytest.raises(ValueError, match="programmed"):
        drawn.full_period_cycles(waves, 1.8)
    # a second divided edge in one cycle
    waves = full_waves()
    time = waves["time"]
    reference = 5e-9 + drawn.PERIOD * PASS[1.25e-9]
    waves["v(div_in)"][(time > reference + 11e-9) & (time < reference + 12e-9)] = 1.8
    with pytest.raises(ValueError, match="2 edges"):
        drawn.full_period_cycles(waves, 1.8)
    with pytest.raises(ValueError, match="no checked cycle"):
        drawn.full_period([])


def test_a_garbled_full_period_file_fails(tmp_path):
    path = tmp_path / "drawn_waves.txt"
    path.write_text("time v(ref_in) v(div_in) v(ta_ref) v(ta_div)\n0 0 0 0 0\n1e-9 1.8 nan 0 0\n")
    with pytest.raises(ValueError):
        drawn.all_figures(__import__("measure").read_wrdata(path), 1.8)
