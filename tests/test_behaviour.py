import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import behaviour
import measure

PS = 1e-12
NS = 1e-9
CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "behaviour_tt.params"
TRANSISTOR = CASES / "behaviour_transistor_tt.txt"


# settling measures

def test_settling_time_is_the_edge_after_the_last_error_outside():
    reference = 14 * NS + 20 * NS * np.arange(8)
    errors = np.array([900, 500, 150, -120, 60, -99, 20, 5]) * PS
    assert behaviour.settling_time(reference, errors) == reference[4]
    assert behaviour.settling_time(reference, -errors) == reference[4]
    assert behaviour.settling_time(reference, errors, window=130 * PS) == reference[3]
    assert np.isnan(behaviour.settling_time(reference, np.append(errors[:-1], -101 * PS)))


def test_crossing_time_interpolates_the_signed_error():
    errors = np.array([1000, 600, 200, 50, -30]) * PS
    assert behaviour.crossing_time(errors, 20 * NS) == pytest.approx((2 + 2 / 3) * 20 * NS, rel=1e-12)
    assert behaviour.crossing_time(-errors, 20 * NS) == pytest.approx((2 + 2 / 3) * 20 * NS, rel=1e-12)
    assert behaviour.crossing_time(errors, 10 * NS, fraction=0.5) == pytest.approx(1.25 * 10 * NS, rel=1e-12)
    # a step through zero is interpolated on the signed error, not its magnitude
    through = np.array([-800, -300, 200, -10]) * PS
    assert behaviour.crossing_time(through, 20 * NS) == pytest.approx(1.44 * 20 * NS, rel=1e-12)


def test_transistor_settling_run_at_tt():
    errors = np.loadtxt(TRANSISTOR)
    assert behaviour.crossing_time(errors, 20 * NS) == pytest.approx(143.78 * NS, abs=0.01 * NS)
    reference = 14.061 * NS + 20 * NS * np.arange(errors.size)
    assert behaviour.settling_time(reference, errors) == pytest.approx(174.061 * NS, abs=1e-3 * NS)
    assert behaviour.undershoot(errors) == pytest.approx(-82.72 * PS, abs=0.01 * PS)


def test_settling_error_in_both_orders():
    assert behaviour.settling_error_pct(120, 100) == pytest.approx(20.0)
    assert behaviour.settling_error_pct(80, 100) == pytest.approx(20.0)
    assert behaviour.settling_error_pct(100, 120) == pytest.approx(100 / 6)
    assert behaviour.settling_error_pct(100, 80) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistor", [(float("nan"), 1.0), (1.0, float("inf")), (0.0, 1.0), (1.0, -2.0),
                                               ("fast", 1.0)])
def test_settling_error_refuses_a_missing_time(model, transistor):
    with pytest.raises(ValueError):
        behaviour.settling_error_pct(model, transistor)


def test_measures_refuse_garbled_errors():
    assert np.isnan(behaviour.crossing_time(np.array([900, 800, 700]) * PS, 20 * NS))
    with pytest.raises(ValueError, match="zero"):
        behaviour.crossing_time(np.array([0, 800, 0]) * PS, 20 * NS)
    with pytest.raises(ValueError, match="finite"):
        behaviour.crossing_time(np.array([900, np.nan, 10]) * PS, 20 * NS)
    with pytest.raises(ValueError, match="reference edges"):
        behaviour.settling_time(np.arange(3) * 20 * NS, np.array([900, 10]) * PS)


# parameter file

def test_parameter_file_and_lock_voltage():
    params = behaviour.read_params(PARAMS)
    assert params["corner"] == "tt" and params["filter_r"] == 18060
    control = behaviour.lock_voltage(params, 9, 20)
    assert control == pytest.approx(0.86304, abs=1e-5)
    assert behaviour.frequency(params, 9, control) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(ValueError, match="does not reach"):
        behaviour.lock_voltage(params, 0, 24)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("filter_r 18060\n", ""), "lacks filter_r"),
    (lambda text: text + "filter_q 2\n", "unknown name filter_q"),
    (lambda text: text.replace("filter_r 18060", "filter_r 18k"), "filter_r '18k' is not a number"),
    (lambda text: text.replace("filter_r 18060", "filter_r 18060 ohm"), "is not 'name value'"),
    (lambda text: text + "ta_gain 6\n", "ta_gain given twice"),
    (lambda text: text.replace("filter_c1 3.269e-11", "filter_c1 -3.269e-11"), "filter_c1 must be positive"),
    (lambda text: text.replace("corner tt", "corner 27"), "must be a word"),
    (lambda text: text.replace("tdc_taps 48", "tdc_taps nan"), "tdc_taps is nan"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    path = tmp_path / "garbled.params"
    path.write_text(edit(PARAMS.read_text()))
    with pytest.raises(ValueError, match=message):
        behaviour.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        behaviour.read_params(tmp_path / "absent.params")
    params = behaviour.read_params(PARAMS)
    del params["ta_range_late"]
    with pytest.raises(ValueError, match="lack ta_range_late"):
        behaviour.phase_step(tmp_path, params, 9, 36, 20, 1 * NS, 90 * NS)


def test_loop_refuses_codes_and_ratios_out_of_range():
    params = behaviour.read_params(PARAMS)
    for band, code, ratio in ((16, 36, 20), (9, 128, 20), (9, -1, 20), (9, 36, 21), (9, 36, 14), (9, 36, 32), (9, 36.0, 20)):
        with pytest.raises(ValueError):
            behaviour.loop_circuit(params, band, code, ratio, 0.86, 10 * NS)


def test_pump_folds_the_amplifier_into_its_current():
    params = behaviour.read_params(PARAMS)
    circuit = behaviour.loop_circuit(params, 9, 36, 20, 0.86, 10 * NS)
    pump = next(line for line in circuit.splitlines() if line.startswith("bpump"))
    assert "i = 3.6468e-06 * (5.19 * (v(pulse_up) - v(pulse_dn)) - 4.19 * (v(late_up_level) - v(late_dn_level)))" in pump
    assert "detector_range_late d_buffer(rise_delay = 6.24e-10 fall_delay = 6.24e-10)" in circuit
    assert "detector_range_early d_buffer(rise_delay = 6.24e-10 fall_delay = 6.24e-10)" in circuit
    assert "ioffset 0 vctrl dc -2.05e-08" in circuit


def test_detector_inputs_carry_the_loop_delays():
    # 3.75 ns of amplifier on both inputs and 0.508 ns of divider before it on the divided one
    params = behaviour.read_params(PARAMS)
    circuit = behaviour.loop_circuit(params, 9, 36, 20, 0.86, 10 * NS)
    assert "abridge [ref_in osc_div] [reference_in divided_in] detector_input" in circuit
    assert "detector_amplifier d_buffer(rise_delay = 3.75e-09 fall_delay = 3.75e-09)" in circuit
    assert "detector_divider_amplifier d_buffer(rise_delay = 4.258e-09 fall_delay = 4.258e-09)" in circuit
    assert "aup one reference zero_level reset up up_b detector_flop" in circuit
    assert "adn one divided zero_level reset dn dn_b detector_flop" in circuit
    # the reset gate's rise with the two flop delays gives the file's reset pulse
    assert "detector_reset d_and(rise_delay = 4.195e-10 " in circuit
    assert "noscillator vctrl osc_div oscillator_model" in circuit
    # the divider's output edges follow the oscillator's divided phase by the divider delay
    time = np.arange(0, 60 * NS, 1 * PS)
    wave = np.where((time % (20 * NS)) >= 10 * NS, behaviour.VDD, 0.0)
    edges = behaviour.divided_edges({"time": time, "v(osc_div)": wave}, params)
    assert edges == pytest.approx([10.508 * NS, 30.508 * NS, 50.508 * NS], abs=1 * PS)


@pytest.mark.parametrize("name, value, message", [
    ("ta_delay", -1 * NS, "ta_delay must be positive"),
    ("divider_delay", 0.0, "divider_delay must be positive"),
    ("reset_pulse", -1 * PS, "reset_pulse must be positive"),
])
def test_negative_delay_fails(tmp_path, name, value, message):
    params = behaviour.read_params(PARAMS) | {name: value}
    with pytest.raises(ValueError, match=message):
        behaviour.phase_step(tmp_path, params, 9, 36, 20, 1 * NS, 90 * NS)
    path = tmp_path / "negative.params"
    path.write_text("\n".join(f"{name} {value:g}" if line.startswith(f"{name} ") else line
                              for line in PARAMS.read_text().splitlines()) + "\n")
    with pytest.raises(ValueError, match=message):
        behaviour.read_params(path)


# model deck

@pytest.mark.ngspice
def test_divided_period_follows_the_fitted_curve(tmp_path):
    params = behaviour.read_params(PARAMS) | {"pump_offset": 0.0}
    control = 0.7
    circuit = behaviour.loop_circuit(params, 9, 0, 20, control, 200 * NS)
    table, _ = behaviour.run_loop(tmp_path, "period", circuit, 110 * NS)
    edges = measure.crossings(table["time"], table["v(osc_div)"], behaviour.VDD / 2)
    assert edges.size == 5
    period = np.diff(edges[1:]).mean()
    expected = 20 / behaviour.frequency(params, 9, control)
    assert expected == pytest.approx(22.305 * NS, abs=0.001 * NS)
    assert period == pytest.approx(expected, rel=1e-3)
    assert np.ptp(table["v(vctrl)"]) < 1e-6


@pytest.mark.ngspice
def test_phase_step_first_correction(tmp_path):
    # The first cycle's charge, 3.647 uA over 5.19 x 624 ps + 376 ps less the offset, is 12.8 fC. It leaves
    # 0.38 mV on C1 + C2 and 10.8 mV on C2 that decays with R C1 C2 / (C1 + C2) = 20 ns, and over the
    # 19.1 ns to the next divided edge 641 MHz/V at 1 GHz turns that into about 90 ps of correction.
    result = behaviour.phase_step(tmp_path, behaviour.read_params(PARAMS), 9, 36, 20, 1 * NS, 90 * NS)
    errors = result["errors"]
    assert errors.size == 4
    assert errors[0] == pytest.approx(1 * NS, abs=10 * PS)
    assert 70 * PS < errors[0] - errors[1] < 120 * PS
    assert np.all(np.diff(errors) < 0)
    assert result["control"] == pytest.approx(0.86304, abs=1e-5)
    assert np.isnan(result["crossing"]) and np.isnan(result["settle"])


@pytest.mark.ngspice
def test_phase_step_takes_the_range_of_the_late_side(tmp_path):
    # With the divided edge 1 ns late only ta_range_late counts. At 50 ps the first charge is 3.647 uA over
    # 5.19 x 50 ps + 950 ps, about 4.4 fC against 12.8 fC, so the first correction falls to about a third.
    params = behaviour.read_params(PARAMS)
    late = behaviour.phase_step(tmp_path / "late", params | {"ta_range_early": 50 * PS}, 9, 36, 20, 1 * NS, 90 * NS)
    early = behaviour.phase_step(tmp_path / "early", params | {"ta_range_late": 50 * PS}, 9, 36, 20, 1 * NS, 90 * NS)
    assert 70 * PS < late["errors"][0] - late["errors"][1] < 120 * PS
    assert 15 * PS < early["errors"][0] - early["errors"][1] < 45 * PS
