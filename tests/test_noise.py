import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise

CASES = Path(__file__).resolve().parent / "cases"


def test_flat_phase_noise_gives_the_known_jitter():
    frequency = np.geomspace(10e3, 25e6, 300)
    level = np.full(frequency.size, -100.0)
    expected = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert expected == pytest.approx(11.25e-12, rel=1e-3)
    assert noise.rms_jitter(frequency, level, 1e9) == pytest.approx(expected, rel=1e-3)
    # 6 dB more is twice the jitter, and twice the carrier halves it
    assert noise.rms_jitter(frequency, level + 20 * math.log10(2), 1e9) == pytest.approx(2 * expected, rel=1e-3)
    assert noise.rms_jitter(frequency, level, 2e9) == pytest.approx(expected / 2, rel=1e-3)


def test_falling_phase_noise_integrates_to_its_closed_form():
    frequency = np.geomspace(10e3, 25e6, 2000)
    level = -80 - 20 * np.log10(frequency / 1e6)
    expected = math.sqrt(2 * 1e-8 * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert noise.rms_jitter(frequency, level, 1e9) == pytest.approx(expected, rel=1e-3)


def test_closed_loop_shaping_follows_its_asymptotes():
    params = noise.read_params(CASES / "noise_tt.params")
    code, ratio, kvco = 36, 20, 641e6
    gain, current = params["ta_gain"], code * params["pump_unit"]
    c1, c2 = params["filter_c1"], params["filter_c2"]
    low, high = np.array([1e3, 2e3]), np.array([1e9, 2e9])
    # the sampled loop ends at half the reference frequency, so the far asymptotes take the continuous loop
    continuous = noise.Loop(gain, current, params["filter_r"], c1, c2, kvco, ratio, 0.0, 0.0).open_loop(high)
    with pytest.raises(ValueError, match="half of"):
        noise.loop_gain(high, params, code, ratio, kvco)

    # the oscillator sees a high-pass: |1/G|^2 far below the bandwidth, falling 40 dB a decade, and 1 far above
    vco_low = noise.vco_shaping(noise.loop_gain(low, params, code, ratio, kvco))
    asymptote = (ratio * (2 * np.pi * low) ** 2 * (c1 + c2) / (gain * current * kvco)) ** 2
    assert vco_low == pytest.approx(asymptote, rel=0.02)
    assert vco_low[1] / vco_low[0] == pytest.approx(16, rel=0.02)
    assert noise.vco_shaping(continuous) == pytest.approx(1, abs=1e-3)

    # the reference sees a low-pass: 1 far below, and |G|^2 beyond the filter's pole
    assert noise.reference_shaping(noise.loop_gain(low, params, code, ratio, kvco)) == pytest.approx(1, abs=1e-3)
    reference_high = noise.reference_shaping(continuous)
    asymptote = (gain * current * kvco / (ratio * (2 * np.pi * high) ** 2 * c2)) ** 2
    assert reference_high == pytest.approx(asymptote, rel=0.02)
    assert reference_high[0] / reference_high[1] == pytest.approx(16, rel=0.02)


def synthetic_edges(period, kicks, shifts, count, drift=0.0):
    edges = np.arange(count) * period + drift * (np.arange(count) / count) ** 2
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


def test_kick_shifts_are_recovered_with_their_sign():
    period = 1e-9
    kicks = np.array([3.4e-9, 9.7e-9, 15.2e-9, 21.9e-9])
    shifts = np.array([1.5e-12, -0.6e-12, 0.2e-12, -2.5e-12])
    edges = synthetic_edges(period, kicks, shifts, 28)
    found, fitted, residual = noise.phase_shifts(edges, kicks, 1.5 * period)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert residual < 1e-15

    # unequal shifts in the other order come back in that order
    found, _, _ = noise.phase_shifts(synthetic_edges(period, kicks, shifts[::-1], 28), kicks, 1.5 * period)
    assert found == pytest.approx(shifts[::-1], abs=1e-16)


def test_kick_shifts_ignore_a_slow_drift_of_the_period():
    period = 1e-9
    kicks = np.array([5.5e-9, 11.5e-9, 17.5e-9])
    shifts = np.array([0.8e-12, -1.1e-12, 0.3e-12])
    edges = synthetic_edges(period, kicks, shifts, 24, drift=2e-12)
    found, _, _ = noise.phase_shifts(edges, kicks, 1.5 * period)
    assert found == pytest.approx(shifts, abs=0.05e-12)


def test_kick_shifts_refuse_short_or_garbled_trains():
    edges = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        noise.phase_shifts(edges, [2.5e-9, 4.5e-9], 1.5e-9)
    with pytest.raises(ValueError):
        noise.phase_shifts(np.where(edges > 5e-9, np.nan, edges), [2.5e-9], 1e-9)
    with pytest.raises(ValueError):
        noise.phase_shifts(edges, [], 1e-9)


def test_fourier_fit_returns_a_known_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.01
    values = 0.1 + 0.5 * np.sin(phases) - 0.2 * np.cos(3 * phases)
    coefficients = noise.fourier_fit(phases, values)
    assert coefficients[0] == pytest.approx(0.1, abs=1e-12)
    assert noise.fourier_value(coefficients, [0.3, 2.0]) == pytest.approx(
        0.1 + 0.5 * np.sin([0.3, 2.0]) - 0.2 * np.cos(3 * np.array([0.3, 2.0])), abs=1e-12)
    with pytest.raises(ValueError):
        noise.fourier_fit(phases[:10], values[:10])


def test_device_noise_reads_totals_and_flicker():
    raw = noise.read_raw(CASES / "noise_device.txt")
    totals, flicker = noise.device_noise(raw)
    assert sorted(totals) == ["xresistor", "xring"]
    assert totals["xring"] == pytest.approx([16e-24, 4e-24])
    assert flicker["xring"] == pytest.approx([9e-24, 1e-26])
    assert "xresistor" not in flicker


def test_edge_noise_scales_with_its_window_and_current():
    cell = {"grid": np.array([1e3, 1e9]), "white": 4e-23, "flicker": np.array([0.0, 0.0]), "current": 1e-4}
    frequency = np.array([1e6])
    one = noise.edge_time_noise(cell, 40e-12, 50e6, frequency)
    assert one == pytest.approx(4e-23 * 40e-12 / (1e-8 * 50e6))
    assert noise.edge_time_noise(cell, 80e-12, 50e6, frequency) == pytest.approx(2 * one)
    assert noise.edge_time_noise(cell | {"current": 2e-4}, 40e-12, 50e6, frequency) == pytest.approx(one / 4)


def test_missing_or_garbled_input_fails():
    for name in ("noise_missing.params", "noise_garbled.params", "noise_unknown.params", "no_such.params"):
        with pytest.raises(ValueError):
            noise.read_params(CASES / name)
    params = noise.read_params(CASES / "noise_tt.params")
    incomplete = {key: value for key, value in params.items() if key != "filter_r"}
    with pytest.raises(ValueError):
        noise.jitter("unused", 1.8, incomplete, 9, 36)
    with pytest.raises(ValueError):
        noise.jitter("unused", 1.8, params | {"ta_gain": "six"}, 9, 36)
    with pytest.raises(ValueError):
        noise.jitter("unused", 1.8, params, 9, 0)
    for name in ("reset_pulse", "ta_delay"):
        with pytest.raises(ValueError, match=f"lack {name}"):
            noise.jitter("unused", 1.8, {key: value for key, value in params.items() if key != name}, 9, 36)
    with pytest.raises(ValueError, match="reset_pulse is -4.2e-10"):
        noise.jitter("unused", 1.8, params | {"reset_pulse": -4.2e-10}, 9, 36)
    with pytest.raises(ValueError, match="amplifier delay must not be negative"):
        noise.loop_gain(np.array([1e6]), params | {"ta_delay": -5e-9}, 36, 20, 641e6)
    with pytest.raises(ValueError):
        noise.lock_point(params, 0, 20)
    with pytest.raises(noise.SimulationError):
        noise.read_raw(CASES / "noise_truncated.txt")
    frequency = np.geomspace(10e3, 25e6, 10)
    with pytest.raises(ValueError):
        noise.rms_jitter(frequency, np.where(frequency > 1e6, np.nan, -100.0), 1e9)
    with pytest.raises(ValueError):
        noise.rms_jitter(frequency[::-1], np.full(10, -100.0), 1e9)
    with pytest.raises(ValueError):
        noise.rms_jitter(frequency, np.full(9, -100.0), 1e9)


def test_lock_point_lies_on_the_band_fit():
    params = noise.read_params(CASES / "noise_tt.params")
    f0, k1 = params["band_9_f0"], params["band_9_k1"]
    vtune, kvco = noise.lock_point(params, 9, 20)
    assert vtune == pytest.approx(0.85 + (1e9 - f0) / k1, abs=1e-6)
    assert kvco == pytest.approx(k1, rel=1e-9)
    # a higher band locks lower in the window
    assert noise.lock_point(params, 10, 20)[0] < vtune


def test_nominal_parameters_carry_each_corners_delays():
    slow, _, _ = noise.nominal_params("slow")
    fast, _, _ = noise.nominal_params("fast")
    assert (slow["ta_delay"], slow["divider_delay"], slow["reset_pulse"]) == (7.23e-9, 680e-12, 538e-12)
    assert (fast["ta_delay"], fast["divider_delay"], fast["reset_pulse"]) == (4.10e-9, 395e-12, 294e-12)
