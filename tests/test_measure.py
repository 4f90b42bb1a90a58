import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure

PS = 1e-12
NS = 1e-9
CASE = Path(__file__).parent / "cases" / "wrdata_rc.txt"

# tests/cases/wrdata_rc.txt is this deck's output from ngspice 45
RC_DECK = """wrdata reader case
vin in 0 pulse(0 1.8 0.2n 0.2n 0.2n 10n 20n)
rload in out 1k
cload out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2n
wrdata wrdata_rc.txt v(in) v(out) i(vin)
.endc
.end
"""


def rc_response(t):
    def ramp(s):
        s = np.maximum(s, 0.0)
        return 1.8 / (0.2 * NS) * (s - NS * (1 - np.exp(-s / NS)))

    return ramp(t - 0.2 * NS) - ramp(t - 0.4 * NS)


def check_rc_case(data):
    assert list(data) == ["time", "v(in)", "v(out)", "i(vin)"]
    t = data["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(2 * NS, abs=1e-18)
    assert np.all(np.diff(t) > 0)
    assert np.max(np.abs(data["v(out)"] - rc_response(t))) < 1e-4
    assert np.allclose(data["i(vin)"], -(data["v(in)"] - data["v(out)"]) / 1e3, rtol=0, atol=1e-9)
    assert np.min(data["i(vin)"]) < -0.5e-3
    assert np.abs(measure.crossings(t, data["v(in)"], 0.9) - 0.3 * NS) < 1e-15

    # analytic 0.5 V crossing of the output by bisection
    low, high = 0.2 * NS, 2 * NS
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if rc_response(middle) < 0.5 else (low, middle)
    assert measure.crossings(t, data["v(out)"], 0.5) == pytest.approx([low], abs=0.2 * PS)


def garble(line_number, field, text):
    lines = CASE.read_text().splitlines()
    fields = lines[line_number].split()
    fields[field : field + 1] = [] if text is None else [text.format(fields[field])]
    lines[line_number] = " " + "  ".join(fields)
    return "\n".join(lines) + "\n"


# wrdata reader

def test_read_wrdata_case():
    data = measure.read_wrdata(str(CASE))
    assert all(len(vector) == 114 for vector in data.values())
    check_rc_case(data)


@pytest.mark.ngspice
def test_read_wrdata_from_ngspice(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=5)
    assert run.returncode == 0, run.stdout + run.stderr
    written = tmp_path / "wrdata_rc.txt"
    assert written.read_text().splitlines()[0] == CASE.read_text().splitlines()[0]
    check_rc_case(measure.read_wrdata(written))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        pytest.param("", id="empty"),
        pytest.param("\n\n", id="blank"),
        pytest.param(" time            v(in)           v(out)          i(vin)\n", id="header only"),
        pytest.param(garble(5, 1, "sweep"), id="word"),
        pytest.param(garble(40, 2, "{}x"), id="trailing letter"),
        pytest.param(garble(40, 3, "{} 1.0"), id="extra field"),
        pytest.param(garble(40, 3, None), id="missing field"),
        pytest.param(garble(40, 2, "nan"), id="nan"),
        pytest.param(garble(40, 3, "inf"), id="infinite"),
        pytest.param(garble(40, 3, "{}\n"), id="blank line"),
        pytest.param(garble(0, 3, "time"), id="repeated name"),
        pytest.param(garble(0, 3, "diff -i(vin)"), id="name with a space"),
        pytest.param("\n".join(CASE.read_text().splitlines()[40:]) + "\n", id="no names"),
        pytest.param(CASE.read_text() + CASE.read_text(), id="appended twice"),
    ],
)
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# crossings

def triangle():
    corners_t = np.array([0.0, 1.0, 3.0, 4.0, 6.0]) * NS
    corners_v = np.array([0.0, 1.8, 0.0, 1.8, 0.0])
    extra = np.random.default_rng(7).uniform(0, 6 * NS, 200)
    t = np.unique(np.concatenate([corners_t, extra]))
    return t, np.interp(t, corners_t, corners_v)


def test_crossings_rise_and_fall():
    t, v = triangle()
    assert np.abs(measure.crossings(t, v, 0.6, "rise") - np.array([1 / 3, 3 + 1 / 3]) * NS).max() < 1e-15
    assert np.abs(measure.crossings(t, v, 0.6, "fall") - np.array([1 + 4 / 3, 4 + 4 / 3]) * NS).max() < 1e-15
    assert np.abs(measure.crossings(t, v, 1.2) - np.array([2 / 3, 3 + 2 / 3]) * NS).max() < 1e-15


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert list(measure.crossings(t, v, 0.9, "rise")) == [1 * NS]
    assert list(measure.crossings(t, v, 0.9, "fall")) == [3 * NS]
    assert measure.crossings(t, v, 2.0).size == 0


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        pytest.param([0, 1, 2], [0, 1, 2], 0.5, "both", id="edge name"),
        pytest.param([0, 1, 2], [0, np.nan, 2], 0.5, "rise", id="nan"),
        pytest.param([0, 1, 2], [0, 1], 0.5, "rise", id="lengths"),
        pytest.param([0], [0], 0.5, "rise", id="one point"),
        pytest.param([], [], 0.5, "rise", id="empty"),
        pytest.param([0, 2, 1], [0, 1, 2], 0.5, "rise", id="time backwards"),
        pytest.param([0, 1, 2], [0, 1, 2], np.nan, "rise", id="nan level"),
        pytest.param([0, 1, 2], ["0", "one", "2"], 0.5, "rise", id="word"),
    ],
)
def test_crossings_garbled(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# edge windows

def test_first_in_windows():
    times = np.array([12.0, 5.5, 1.0, 5.0, 4.0]) * NS
    starts = np.array([0.0, 4.0, 10.0, 20.0, 2.0]) * NS
    widths = np.array([3.0, 3.0, 3.0, 3.0, 2.0]) * NS
    first = np.array([measure.first_in_windows(times, [start], width)[0] for start, width in zip(starts, widths)])
    assert np.array_equal(first, np.array([1.0, 4.0, 12.0, np.nan, np.nan]) * NS, equal_nan=True)
    together = measure.first_in_windows(times, starts[:4], 3 * NS)
    assert np.array_equal(together, first[:4], equal_nan=True)


@pytest.mark.parametrize(
    "times, starts, width",
    [
        pytest.param([], [0.0], 1.0, id="no times"),
        pytest.param([1.0], [], 1.0, id="no starts"),
        pytest.param([1.0, np.nan], [0.0], 1.0, id="nan"),
        pytest.param([1.0], [0.0], 0.0, id="zero width"),
    ],
)
def test_first_in_windows_garbled(times, starts, width):
    with pytest.raises(ValueError):
        measure.first_in_windows(times, starts, width)


# time amplifier

def bent_table(positive_bend, negative_bend, low=-2000, high=2000, step=2):
    delta_in = np.arange(low, high + step / 2, step) * PS
    above = delta_in > positive_bend
    below = delta_in < -negative_bend
    delta_out = 6 * delta_in
    delta_out[above] = 6 * positive_bend + delta_in[above] - positive_bend
    delta_out[below] = -6 * negative_bend + delta_in[below] + negative_bend
    return delta_in, delta_out


def test_gain_and_range_bend():
    delta_in, delta_out = bent_table(250 * PS, 250 * PS)
    delta_out = delta_out + np.random.default_rng(3).normal(0, 0.5 * PS, delta_out.size)
    gain, linear_range = measure.gain_and_range(delta_in, delta_out)
    assert gain == pytest.approx(6, rel=0.01)
    assert 250 * PS <= linear_range <= 262 * PS

    order = np.random.default_rng(4).permutation(delta_in.size)
    assert measure.gain_and_range(delta_in[order], delta_out[order]) == pytest.approx((gain, linear_range), rel=1e-12)


@pytest.mark.parametrize("bends", [(300 * PS, 220 * PS), (220 * PS, 300 * PS)], ids=["negative smaller", "positive smaller"])
def test_gain_and_range_smaller_side(bends):
    gain, linear_range = measure.gain_and_range(*bent_table(*bends))
    assert gain == pytest.approx(6, rel=1e-9)
    assert 220 * PS <= linear_range <= 232 * PS


@pytest.mark.parametrize("sign", [1, -1], ids=["glitch positive", "glitch negative"])
def test_gain_and_range_stops_at_first_failure(sign):
    delta_in, delta_out = bent_table(400 * PS, 400 * PS)
    delta_out[np.argmin(np.abs(delta_in - sign * 150 * PS))] -= sign * 100 * PS
    assert measure.gain_and_range(delta_in, delta_out)[1] == pytest.approx(148 * PS, abs=1e-18)


@pytest.mark.parametrize("low, high", [(-100, 100), (-100, 160), (-160, 100)])
def test_gain_and_range_limited_to_data(low, high):
    delta_in, delta_out = bent_table(1 * NS, 1 * NS, low, high)
    assert measure.gain_and_range(delta_in, delta_out)[1] == pytest.approx(100 * PS, abs=1e-18)


def test_gain_from_center_only():
    delta_in = np.arange(-200, 201, 2) * PS
    delta_out = np.where(np.abs(delta_in) <= 20 * PS, 6 * delta_in, 3 * delta_in + np.sign(delta_in) * 60 * PS) + 5 * PS
    gain, linear_range = measure.gain_and_range(delta_in, delta_out)
    assert gain == pytest.approx(6, rel=1e-9)
    assert linear_range < 40 * PS


def test_gain_keeps_sign():
    delta_in, delta_out = bent_table(250 * PS, 250 * PS)
    gain, linear_range = measure.gain_and_range(delta_in, -delta_out)
    assert gain == pytest.approx(-6, rel=1e-9)
    assert 250 * PS <= linear_range <= 262 * PS


@pytest.mark.parametrize(
    "delta_in, delta_out",
    [
        pytest.param(np.array([-30, -10, 10, 30, 50, 70, 90]) * PS, np.array([-30, -10, 10, 30, 50, 70, 90]) * 6 * PS, id="two central points"),
        pytest.param(np.arange(-100, 31, 2) * PS, np.arange(-100, 31, 2) * 6 * PS, id="short of a span"),
        pytest.param(np.arange(-100, 101, 2) * PS, np.arange(-100, 99, 2) * 6 * PS, id="lengths"),
        pytest.param(np.where(np.arange(-100, 101, 2) == 50, np.nan, np.arange(-100, 101, 2)) * PS, np.arange(-100, 101, 2) * 6 * PS, id="nan"),
        pytest.param(np.array([-100, -60, -20, 0, 20, 60, 100]) * PS, np.array([-100, -60, -20, 0, 20, 60, 100]) * 6 * PS, id="sparse span"),
    ],
)
def test_gain_and_range_garbled(delta_in, delta_out):
    with pytest.raises(ValueError):
        measure.gain_and_range(delta_in, delta_out)


def test_saturation():
    delta_in, delta_out = bent_table(250 * PS, 250 * PS, -2400, 2400)
    assert measure.saturation_ok(delta_in, delta_out)
    assert not measure.saturation_ok(delta_in, -delta_out)

    for wrong in (-300 * PS, 300 * PS, -2 * NS, 2 * NS):
        bad = delta_out.copy()
        bad[np.argmin(np.abs(delta_in - wrong))] *= -1
        assert not measure.saturation_ok(delta_in, bad)

        zero = delta_out.copy()
        zero[np.argmin(np.abs(delta_in - wrong))] = 0
        assert not measure.saturation_ok(delta_in, zero)

    for ignored in (-150 * PS, 150 * PS, -2.2 * NS, 2.2 * NS):
        outside = delta_out.copy()
        outside[np.argmin(np.abs(delta_in - ignored))] *= -1
        assert measure.saturation_ok(delta_in, outside)


KNEE = np.array([-2000, -1000, -500, -260, -220, 220, 260, 500, 1000, 2000]) * PS


def test_saturation_points():
    delta_out = np.where(np.abs(KNEE) > 250 * PS, 1500 * PS * np.sign(KNEE) + KNEE, 6 * KNEE)
    assert measure.saturation_ok(KNEE, delta_out, points=KNEE, slack=5 * PS)
    for fold in (500 * PS, -1 * NS):
        bad = np.where(KNEE == fold, -delta_out, delta_out)
        assert not measure.saturation_ok(KNEE, bad, points=KNEE, slack=5 * PS)
    scattered = KNEE + np.array([1, -2, 3, -1, 2, -3, 1, 2, -2, 1]) * PS
    assert measure.saturation_ok(scattered, delta_out, points=KNEE, slack=5 * PS)


@pytest.mark.parametrize(
    "delta_in, points",
    [
        pytest.param(KNEE[KNEE != 500 * PS], KNEE, id="+500 ps missing"),
        pytest.param(KNEE[KNEE != -1 * NS], KNEE, id="-1 ns missing"),
        pytest.param(np.where(KNEE == 1 * NS, 1.01 * NS, KNEE), KNEE, id="+1 ns misplaced"),
        pytest.param(np.append(KNEE, 502 * PS), KNEE, id="+500 ps twice"),
        pytest.param(KNEE, np.append(KNEE, 100 * PS), id="point under low"),
        pytest.param(KNEE, np.array([500 * PS, np.nan]), id="nan point"),
    ],
)
def test_saturation_points_garbled(delta_in, points):
    with pytest.raises(ValueError):
        measure.saturation_ok(delta_in, np.sign(delta_in) * 3 * NS, points=points, slack=5 * PS)


@pytest.mark.parametrize(
    "delta_in, delta_out",
    [
        pytest.param(np.array([0.3, 0.5, 1.0]) * NS, np.array([1.5, 1.7, 2.2]) * NS, id="no negative input"),
        pytest.param(np.array([-1.0, -0.5, 0.1]) * NS, np.array([-2.2, -1.7, 0.6]) * NS, id="no positive input"),
        pytest.param(np.array([-1.0, 1.0]) * NS, np.array([-2.2]) * NS, id="lengths"),
        pytest.param(np.array([-1.0, 1.0]) * NS, np.array([np.nan, 2.2]) * NS, id="nan"),
        pytest.param([], [], id="empty"),
    ],
)
def test_saturation_garbled(delta_in, delta_out):
    with pytest.raises(ValueError):
        measure.saturation_ok(delta_in, delta_out)


# loop

REF = np.arange(30) * 20 * NS


def test_phase_errors():
    offsets = np.tile([30.0, -50.0, 0.0], 10)[: REF.size] * PS
    div = np.concatenate([REF + offsets, [REF[4] + 10.5 * NS]])
    errors = measure.phase_errors(REF[::-1], div)
    assert np.abs(errors - offsets).max() < 1e-18
    assert np.abs(measure.phase_errors(div[:-1], REF) + offsets).max() < 1e-18


@pytest.mark.parametrize("ref, div", [([0.0], [0.0, 1.0]), ([0.0, 1.0], [0.5]), ([0.0, np.nan], [0.0, 1.0])])
def test_phase_errors_garbled(ref, div):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, div)


def lock_inputs(step=0.2e-3):
    div = REF + 40 * PS
    vctrl_t = np.linspace(-1 * NS, REF[-1] + 1 * NS, 4001)
    vctrl_v = 0.8 + step * vctrl_t / (20 * NS)
    return REF.copy(), div, vctrl_t, vctrl_v


def test_locked():
    assert measure.locked(*lock_inputs())
    assert measure.locked(*lock_inputs(0.9e-3))
    assert not measure.locked(*lock_inputs(1.1e-3))
    assert not measure.locked(*lock_inputs(-1.1e-3))


def test_locked_edges():
    ref, div, vctrl_t, vctrl_v = lock_inputs()

    late = div.copy()
    late[-5] = ref[-5] + 110 * PS
    assert not measure.locked(ref, late, vctrl_t, vctrl_v)
    late[-5] = ref[-5] - 110 * PS
    assert not measure.locked(ref, late, vctrl_t, vctrl_v)
    late[-5] = ref[-5] - 90 * PS
    assert measure.locked(ref, late, vctrl_t, vctrl_v)

    before = div.copy()
    before[5] += 300 * PS
    assert measure.locked(ref, before, vctrl_t, vctrl_v)

    assert not measure.locked(ref, np.delete(div, -3), vctrl_t, vctrl_v)
    assert not measure.locked(ref, np.append(div, ref[-4] + 10 * NS), vctrl_t, vctrl_v)
    assert not measure.locked(ref, np.append(div, ref[-1] + 300 * PS), vctrl_t, vctrl_v)
    assert not measure.locked(ref, np.append(div, ref[-21] + 10.5 * NS), vctrl_t, vctrl_v)
    assert measure.locked(ref, np.append(div, ref[-21] + 9.5 * NS), vctrl_t, vctrl_v)


def test_locked_vctrl_mean_of_steps():
    ref, div, _, _ = lock_inputs()
    alternating = 0.8 + 0.75e-3 * (-1) ** np.arange(ref.size)
    assert not measure.locked(ref, div, ref, alternating)
    assert measure.locked(ref, div, ref, alternating / 2)


def test_locked_garbled():
    ref, div, vctrl_t, vctrl_v = lock_inputs()
    assert measure.locked(ref[-21:], div, vctrl_t, vctrl_v)
    with pytest.raises(ValueError):
        measure.locked(ref[-20:], div, vctrl_t, vctrl_v)
    with pytest.raises(ValueError):
        measure.locked(ref, div, vctrl_t, vctrl_v, cycles=1)
    with pytest.raises(ValueError):
        measure.locked(ref, div, vctrl_t[:2000], vctrl_v[:2000])
    with pytest.raises(ValueError):
        measure.locked(ref, div, vctrl_t, vctrl_v[:-1])
    with pytest.raises(ValueError):
        measure.locked(ref, [], vctrl_t, vctrl_v)
    with pytest.raises(ValueError):
        measure.locked(ref, div, vctrl_t, np.where(vctrl_t > 0, vctrl_v, np.nan))


def test_average_power():
    t = np.linspace(0, 100 * NS, 1001) ** 1.5 / (100 * NS) ** 0.5
    assert measure.average_power(t, np.full(t.size, 2e-3), 1.8, 10 * NS, 90 * NS) == pytest.approx(3.6e-3, rel=1e-12)
    ramp = 1e-3 * t / (10 * NS)
    assert measure.average_power(t, ramp, 1.8, 13.3 * NS, 57.1 * NS) == pytest.approx(1.8 * 1e-3 * 3.52, rel=1e-9)
    assert measure.average_power(t, ramp, 1.8, 0, 100 * NS) == pytest.approx(1.8 * 1e-3 * 5, rel=1e-9)


@pytest.mark.parametrize(
    "start, stop, vdd",
    [(-1 * NS, 50 * NS, 1.8), (10 * NS, 101 * NS, 1.8), (50 * NS, 50 * NS, 1.8), (60 * NS, 50 * NS, 1.8), (10 * NS, 50 * NS, 0.0)],
)
def test_average_power_garbled(start, stop, vdd):
    t = np.linspace(0, 100 * NS, 101)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(t.size, 1e-3), vdd, start, stop)


def test_cycle_counts():
    osc = np.arange(40) * NS
    assert list(measure.cycle_counts(osc, np.array([0, 10, 30, 40]) * NS)) == [10, 20, 10]
    assert list(measure.cycle_counts(osc[::-1], np.array([40, 30, 20, 0]) * NS)) == [20, 10, 10]
    assert list(measure.cycle_counts(osc + 0.5 * NS, REF[:3])) == [20, 20]
    assert measure.cycle_counts(osc, REF[:3]).dtype.kind == "i"


@pytest.mark.parametrize("osc, ref", [([0.5, 1.5], [0.0]), ([], [0.0, 1.0]), ([0.5, np.nan], [0.0, 1.0])])
def test_cycle_counts_garbled(osc, ref):
    with pytest.raises(ValueError):
        measure.cycle_counts(osc, ref)


def test_correction():
    errors = np.array([50, -40, 5, -8, 0]) * PS
    charges = np.array([1, -2, -0.1, 0.3, 0.2]) * 1e-15
    assert measure.correction_ok(errors, charges, 10 * PS)
    assert not measure.correction_ok(errors, -charges, 10 * PS)
    for cycle in (0, 1):
        flipped = charges.copy()
        flipped[cycle] *= -1
        assert not measure.correction_ok(errors, flipped, 10 * PS)
        flipped[cycle] = 0
        assert not measure.correction_ok(errors, flipped, 10 * PS)
    assert not measure.correction_ok(errors, charges, 5 * PS)
    assert not measure.correction_ok(errors, charges, 60 * PS)


def test_correction_about_a_null():
    # a pump of 0.02 fC/ps about a null at +30 ps, as the amplifier's input offset at slow puts it
    errors = np.array([95, 60, 40, 29, 18, -5]) * PS
    charges = 0.02e-15 / PS * (errors - 30 * PS)
    null, slope = measure.correction_null(errors, charges)
    assert null == pytest.approx(30 * PS, abs=0.01 * PS)
    assert slope == pytest.approx(0.02e-15 / PS, rel=1e-6)
    assert measure.correction_ok(errors, charges, 20 * PS, null)
    assert not measure.correction_ok(errors, charges, 20 * PS)
    null, slope = measure.correction_null(errors, -charges)
    assert slope < 0
    assert not measure.correction_ok(errors, -charges, 20 * PS, null)
    # the null is the same whichever order the cycles come in
    assert measure.correction_null(errors[::-1], charges[::-1])[0] == pytest.approx(30 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("errors, charges", [([1.0, 2.0], [1.0, 2.0]), ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
                                              ([1.0, 2.0, np.nan], [1.0, 2.0, 3.0]), ([1.0, 2.0, 3.0], [0.0, 0.0, 0.0]),
                                              ([1.0, 2.0, 3.0], [1.0, 2.0])])
def test_correction_null_garbled(errors, charges):
    with pytest.raises(ValueError):
        measure.correction_null(errors, charges)


@pytest.mark.parametrize(
    "errors, charges, floor",
    [([1.0, 2.0], [1.0], 0.5), ([1.0, np.nan], [1.0, 1.0], 0.5), ([], [], 0.5), ([1.0], [1.0], np.nan), ([1.0], [1.0], -1.0)],
)
def test_correction_garbled(errors, charges, floor):
    with pytest.raises(ValueError):
        measure.correction_ok(errors, charges, floor)


def test_run_post_prints_figures_and_refuses_a_nan(tmp_path, monkeypatch, capsys):
    (tmp_path / "waves.txt").write_text("time v(a)\n0 0\n1e-9 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    measure.run_post("bench", "waves.txt", lambda waves, vdd: {"top": float(waves["v(a)"].max() / vdd)})
    assert capsys.readouterr().out == "top = 1\n"
    with pytest.raises(SystemExit) as stop:
        measure.run_post("bench", "waves.txt", lambda waves, vdd: {"top": float("nan")})
    assert stop.value.code == 1
    assert "bench: top is nan" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        measure.run_post("bench", "missing.txt", lambda waves, vdd: {})


def tail(final, amplitude, tau, count=25, period=20 * NS):
    return final + amplitude * np.exp(-np.arange(count) * period / tau)


@pytest.mark.parametrize("final, amplitude, tau", [(-31 * PS, 80 * PS, 590 * NS), (12 * PS, -45 * PS, 300 * NS),
                                                   (0.5 * PS, 20 * PS, 120 * NS)])
def test_exponential_tail_recovers_a_known_tail(final, amplitude, tau):
    # 15 cycles of settling ahead of the fitted 25
    errors = np.concatenate((np.full(15, 400 * PS), tail(final, amplitude, tau)))
    fitted = measure.exponential_tail(errors, 20 * NS, 25)
    assert fitted["final"] == pytest.approx(final, abs=1e-4 * PS)
    assert fitted["amplitude"] == pytest.approx(amplitude, rel=1e-5)
    assert fitted["tau"] == pytest.approx(tau, rel=1e-5)
    assert fitted["residual"] < 1e-6 * PS


def test_exponential_tail_with_cycle_to_cycle_scatter():
    scatter = np.where(np.arange(30) % 2, 1.0, -1.0) * PS
    fitted = measure.exponential_tail(tail(-20 * PS, 90 * PS, 500 * NS, 30) + scatter, 20 * NS, 30)
    assert fitted["final"] == pytest.approx(-20 * PS, abs=3 * PS)
    assert fitted["tau"] == pytest.approx(500 * NS, rel=0.1)
    assert fitted["residual"] == pytest.approx(1 * PS, rel=0.05)


@pytest.mark.parametrize("errors", [np.full(25, 7 * PS), 1.8 * PS * np.arange(25), tail(0, 1 * PS, -200 * NS),
                                    tail(-5 * PS, 60 * PS, 2 * NS)])
def test_exponential_tail_refuses_an_undecided_fit(errors):
    # a constant, a straight drift, a growing tail and a step gone within one cycle have no decided time constant
    with pytest.raises(ValueError):
        measure.exponential_tail(errors, 20 * NS, 25)


@pytest.mark.parametrize("errors, count", [(tail(-31 * PS, 80 * PS, 590 * NS), 9), (tail(-31 * PS, 80 * PS, 590 * NS), 26),
                                           (np.where(np.arange(25) == 20, np.nan, tail(0, 80 * PS, 590 * NS)), 25),
                                           ("garbled", 25), (tail(-31 * PS, 80 * PS, 590 * NS), 20.0)])
def test_exponential_tail_garbled(errors, count):
    with pytest.raises(ValueError):
        measure.exponential_tail(errors, 20 * NS, count)
