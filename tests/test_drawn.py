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


def full_waves(drop=(), extra=(), flip=(), cycles=drawn.ALL_CYCLES, end=None):
    """The gain sweep at a gain of 6, then the full period with outputs 1.5 ns after their inputs and the
    divided output 0.3 ns further out. drop takes a (node, cycle) output edge away, extra adds one 5 ns after it,
    and flip puts the output that should come first 0.5 ns after the other."""
    references = 5e-9 + drawn.PERIOD * np.arange(cycles)
    delta_in = np.concatenate((drawn.FIRST + drawn.STEP * np.arange(drawn.CYCLES),
                               [lag for lag, _ in drawn.SCHEDULE]))[:cycles]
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
        outputs[node] = np.append(outputs[node], outputs[node][cycle] + 5e-9)
    for node, cycle in drop:
        outputs[node] = np.delete(outputs[node], np.flatnonzero(outputs[node] == ref_out[cycle] if node == "ta_ref"
                                                                else outputs[node] == div_out[cycle]))
    stop = references[-1] + 20e-9 if end is None else end
    time = np.arange(0, stop, 2e-12)
    return {"time": time, "v(ref_in)": ramp_edges(time, references, width=9e-9),
            "v(div_in)": ramp_edges(time, references + delta_in, width=9e-9),
            "v(ta_ref)": ramp_edges(time, outputs["ta_ref"]), "v(ta_div)": ramp_edges(time, outputs["ta_div"])}


def full_result(waves):
    return drawn.full_period(drawn.full_period_cycles(waves, 1.8))


# cycles of the schedule by programmed lag, amplify first
AMPLIFY = {lag: drawn.CYCLES + index for index, lag in enumerate(drawn.LAGS)}
PASS = {lag: drawn.CYCLES + len(drawn.LAGS) + 2 + index for index, lag in enumerate(drawn.LAGS)}


def test_a_full_period_that_passes():
    waves = full_waves()
    rows = drawn.full_period_cycles(waves, 1.8)
    assert len(rows) == 2 * len(drawn.LAGS)
    assert [row["mode"] for row in rows] == ["amplify"] * 8 + ["pass"] * 8
    assert rows[0]["delta_in"] == pytest.approx(8.75e-9, abs=5e-12)
    assert rows[0]["delta_out"] == pytest.approx(9.05e-9, abs=5e-12)
    assert rows[7]["delta_out"] == pytest.approx(-9.05e-9, abs=5e-12)
    result = drawn.all_figures(waves, 1.8)
    assert result["full_period_ok"] == 1
    for name in ("ta_ref_missing", "ta_ref_extra", "ta_div_missing", "ta_div_extra", "wrong_sign"):
        assert result[name] == 0
    assert result["lag_recovered_ns"] == pytest.approx(8.75)
    assert result["early_passed_ns"] == pytest.approx(8.75)
    assert result["gain"] == pytest.approx(6.0, rel=0.01)
    assert result["delay_ns"] == pytest.approx(1.5, abs=0.01)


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
