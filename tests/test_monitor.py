import numpy as np
import pytest

import measure
import monitor

PS = 1e-12
VDD = 1.8
APERTURES = (-75 * PS, 50 * PS)


def thresholds(widths, first=20 * PS, wide=None):
    """Output difference at which each tap passes on one side; code k lies between taps k-1 and k."""
    edges = [first]
    for code in range(1, monitor.TAPS):
        width = widths[code % 2] if wide is None or code != wide[0] else wide[1]
        edges.append(edges[-1] + width)
    return np.array(edges)


def sweep_table(widths=(28 * PS, 63 * PS), gain=6.0, zero=30 * PS, positive=None, negative=None, count=700,
                reach=430 * PS, inputs=None, fall=0.0, ripple=0.0):
    """Cycles of an ideal amplifier and tdc whose samplers pass a tap when its margin is under the aperture."""
    positive = thresholds(widths) if positive is None else positive
    negative = thresholds(widths) if negative is None else negative
    rng = np.random.default_rng(11)
    if inputs is None:
        delta_in = np.sort(zero + rng.uniform(-reach, reach, count))
    else:
        delta_in = zero + np.asarray(inputs)
    delta_out = gain * (delta_in - zero)
    # the transfer drops by fall at an output of 1.2 ns
    delta_out = delta_out - fall * (delta_out > 1.2e-9)
    # a staircase of the amplifier smoothed to a ripple of 11 ps period at the output
    delta_out = delta_out + ripple * np.sin(2 * np.pi * delta_out / (11 * PS))
    sign = delta_out > 0
    edges = np.where(sign[:, None], positive[None, :], negative[None, :])
    aperture = np.array([APERTURES[tap % 2] for tap in range(monitor.TAPS)])
    margin = aperture[None, :] + edges - np.abs(delta_out)[:, None]
    passed = margin < aperture[None, :]
    tap = np.full(delta_in.size, (positive[-1] - positive[0]) / (monitor.TAPS - 1))
    return {"delta_in": delta_in, "delta_out": delta_out, "margin": margin, "passed": passed,
            "decided": np.ones_like(passed), "sign": sign, "tap": tap}


def clusters(positive, negative, tap=40 * PS, gain=6.0):
    """Inputs in clusters of 19 around the zero code's edges, code 24 and tap 47 of each side, dense enough
    to pin the apertures."""
    steps = (np.linspace(-1.8, 1.8, 19) + np.random.default_rng(5).uniform(-0.05, 0.05, 19)) * tap
    places = []
    for side, edges in ((1, positive), (-1, negative)):
        middle = (edges[23] + edges[24]) / 2
        places += [side * (edges[0] + steps), side * (middle + steps), side * (edges[47] + steps)]
    return np.sort(np.concatenate(places)) / gain


def test_alternating_widths_give_the_wide_one_over_the_gain():
    figures = monitor.code_figures(sweep_table())
    assert figures["lsb_ps"] == pytest.approx(63 / 6, abs=0.3)
    assert figures["lsb_code"] % 2 == 1
    assert figures["output_worst_ps"] == pytest.approx(63, abs=1.5)
    assert figures["gain"] == pytest.approx(6, rel=1e-6)
    edge = thresholds((28 * PS, 63 * PS))[-1]
    # 47 codes a side and a zero code of twice the first edge
    assert figures["output_mean_ps"] == pytest.approx(2 * edge / 95 / PS, abs=0.3)
    assert figures["span_ps"] == pytest.approx(2 * edge / 6 / PS, abs=0.3)
    assert figures["codes_measured"] == 95
    assert figures["crossed_taps"] == 0
    assert figures["aperture_bracket_ps"] < 2


def test_the_wide_width_is_found_in_either_parity():
    figures = monitor.code_figures(sweep_table(widths=(63 * PS, 28 * PS)))
    assert figures["lsb_ps"] == pytest.approx(63 / 6, abs=0.3)
    assert figures["lsb_code"] % 2 == 0 and figures["lsb_code"] != 0
    assert figures["wide_code_ps"] == pytest.approx(63 / 6, abs=0.3)
    assert figures["wide_code"] % 2 == 0
    figures = monitor.code_figures(sweep_table(widths=(28 * PS, 63 * PS)))
    assert figures["wide_code_ps"] == pytest.approx(63 / 6, abs=0.3)
    assert figures["wide_code"] % 2 == 1


def test_a_sweep_without_neighbouring_inner_codes_fails():
    edges = thresholds((40 * PS, 40 * PS))
    places = []
    for side in (1, -1):
        places += [side * (edges[0] + np.array([-16, -6, 6, 16]) * PS),
                   side * (edges[45] + np.arange(-20, 101, 10) * PS)]
    inputs = np.sort(np.concatenate(places)) / 6.0
    with pytest.raises(ValueError, match="neighbouring codes"):
        monitor.code_figures(sweep_table(widths=(40 * PS, 40 * PS), inputs=inputs))
    # the same sweep begun a tap lower measures codes 45 and 46 as well
    figures = monitor.code_figures(sweep_table(widths=(40 * PS, 40 * PS), inputs=np.concatenate(
        [inputs, (edges[44] + np.array([-20, -10, 0]) * PS) / 6.0, -(edges[44] + np.array([-20, -10, 0]) * PS) / 6.0])))
    assert abs(figures["wide_code"]) in (45, 46)
    # the bound widens the code by at most its two aperture brackets
    assert 40 / 6 - 0.1 <= figures["wide_code_ps"] <= (40 + figures["aperture_bracket_ps"]) / 6 + 0.1 < 10


def test_the_gain_divides_the_width():
    figures = monitor.code_figures(sweep_table(gain=3.0, reach=860 * PS, count=1400))
    assert figures["lsb_ps"] == pytest.approx(63 / 3, abs=0.6)


def test_one_wide_code_is_found_on_its_own_side():
    even = (40 * PS, 40 * PS)
    wide = thresholds(even, wide=(5, 110 * PS))
    figures = monitor.code_figures(sweep_table(widths=even, positive=wide, reach=500 * PS))
    assert figures["lsb_code"] == 5
    assert figures["lsb_ps"] == pytest.approx(110 / 6, abs=0.3)
    figures = monitor.code_figures(sweep_table(widths=even, negative=wide, reach=500 * PS))
    assert figures["lsb_code"] == -5
    assert figures["lsb_ps"] == pytest.approx(110 / 6, abs=0.3)


def test_a_wide_zero_code_counts():
    edges = thresholds((40 * PS, 40 * PS), first=70 * PS)
    figures = monitor.code_figures(sweep_table(positive=edges, negative=edges, reach=500 * PS))
    assert figures["lsb_code"] == 0
    assert figures["lsb_ps"] == pytest.approx(140 / 6, abs=0.3)


def test_taps_out_of_order_count_as_passed_taps():
    # each even tap passes 5 ps before the odd tap ahead of it, so codes are 5 and 85 to 90 ps wide
    figures = monitor.code_figures(sweep_table(widths=(-5 * PS, 95 * PS), reach=500 * PS, count=1400))
    assert figures["lsb_ps"] == pytest.approx(90 / 6, abs=0.3)
    assert figures["crossed_taps"] == 46
    assert figures["bubble_reads"] > 0


def test_codes_between_clusters_are_not_measured():
    even = thresholds((40 * PS, 40 * PS))
    wide = thresholds((40 * PS, 40 * PS), wide=(12, 150 * PS))
    figures = monitor.code_figures(sweep_table(widths=(40 * PS, 40 * PS), positive=wide, inputs=clusters(wide, even)))
    assert figures["lsb_middle_ps"] == pytest.approx(40 / 6, abs=0.5)
    # the bound widens each code by half of each aperture bracket at most
    assert figures["lsb_middle_ps"] <= figures["lsb_ps"] <= figures["lsb_middle_ps"] + figures["aperture_bracket_ps"] / 6
    assert 5 <= figures["codes_measured"] <= 20
    inside = thresholds((40 * PS, 40 * PS), wide=(24, 70 * PS))
    figures = monitor.code_figures(sweep_table(widths=(40 * PS, 40 * PS), positive=inside, inputs=clusters(inside, even)))
    assert figures["lsb_code"] == 24
    assert figures["lsb_middle_ps"] == pytest.approx(70 / 6, abs=0.5)


def test_a_swapped_output_difference_fails():
    table = sweep_table()
    table["delta_out"] = -table["delta_out"]
    with pytest.raises(ValueError, match="wrong sign|does not rise"):
        monitor.code_figures(table)


def test_a_read_that_its_margins_contradict_fails():
    table = sweep_table()
    row = int(np.flatnonzero(table["passed"].sum(axis=1) == 10)[0])
    table["passed"][row, 4] = False
    with pytest.raises(ValueError, match="aperture"):
        monitor.code_figures(table)
    table = sweep_table()
    table["margin"][row, 9] += 200 * PS
    with pytest.raises(ValueError, match="aperture"):
        monitor.code_figures(table)


def test_a_small_disagreement_widens_the_bracket():
    table = sweep_table()
    exact = monitor.code_figures(table)
    rows = np.flatnonzero(table["passed"][:, 8] & ~table["passed"][:, 9])
    # the last passed even tap of one cycle moves 4 ps past the first refused even tap of any cycle
    refused = table["margin"][:, 0::2][~table["passed"][:, 0::2]].min()
    row = rows[np.argmax(table["margin"][rows, 8])]
    table["margin"][row, 8] = refused + 4 * PS
    table["decided"][row, 20] = False
    figures = monitor.code_figures(table)
    assert figures["aperture_bracket_ps"] == pytest.approx(4, abs=0.01)
    assert figures["undecided_reads"] == 1
    assert exact["lsb_ps"] <= figures["lsb_ps"] <= exact["lsb_ps"] + 1.5


def test_a_sweep_short_of_full_scale_gives_codes_but_no_span():
    figures = monitor.code_figures(sweep_table(reach=300 * PS))
    assert figures["lsb_ps"] == pytest.approx(63 / 6, abs=0.3)
    assert "span_ps" not in figures and "output_mean_ps" not in figures


def test_a_small_fall_of_the_transfer_is_a_flat_step_and_a_large_one_fails():
    exact = monitor.code_figures(sweep_table())
    assert exact["transfer_reversal_ps"] == 0
    # a tenth of the 40 ps tap is tolerated
    figures = monitor.code_figures(sweep_table(fall=3 * PS, inputs=np.linspace(-430, 430, 3001) * PS))
    assert 1 < figures["transfer_reversal_ps"] <= 3
    assert figures["lsb_ps"] == pytest.approx(exact["lsb_ps"], abs=0.6)
    with pytest.raises(ValueError, match="does not rise"):
        monitor.code_figures(sweep_table(fall=8 * PS, inputs=np.linspace(-430, 430, 3001) * PS))


def test_missing_or_garbled_tables_fail():
    table = sweep_table()
    del table["sign"]
    with pytest.raises(ValueError, match="sign"):
        monitor.code_figures(table)
    table = sweep_table()
    del table["tap"]
    with pytest.raises(ValueError, match="tap"):
        monitor.code_figures(table)
    table = sweep_table()
    del table["decided"]
    with pytest.raises(ValueError, match="decided"):
        monitor.code_figures(table)
    table = sweep_table()
    table["margin"] = table["margin"][:, :40]
    with pytest.raises(ValueError, match="size"):
        monitor.code_figures(table)
    table = sweep_table()
    table["margin"][3, 3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        monitor.code_figures(table)


def ramp(time, edges, rising_first, start_high=False):
    """A 20 ps linear edge at each time, alternating in direction."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    direction = 1 if rising_first else -1
    for edge in edges:
        wave += direction * VDD * np.clip((time - edge + 10 * PS) / (20 * PS), 0, 1)
        direction = -direction
    return wave


def cycle_waves(delta_in, delta_out, counts, signs, tap=45 * PS):
    """Waveforms of the deck's nodes, one cycle a row of the arguments, after one warm-up cycle."""
    cycles = len(delta_in) + monitor.WARM_UP
    references = 3.3e-9 + monitor.PERIOD * np.arange(cycles)
    time = np.arange(0, references[-1] + 12e-9, 2 * PS)
    values = {name: [] for name in ("ref_in", "div_in", "ta_ref", "ta_div", "clock_odd", "clock_even")}
    taps = [[] for _ in range(monitor.TAPS)]
    codes = [[] for _ in range(monitor.TAPS)]
    sign = []
    inputs = [0.0] + list(delta_in)
    outputs = [0.0] + list(delta_out)
    passes = [0] + list(counts)
    leads = [True] + list(signs)
    for reference, d_in, d_out, count, lead in zip(references, inputs, outputs, passes, leads):
        values["ref_in"] += [reference, reference + 6e-9]
        values["div_in"] += [reference + d_in, reference + 5.2e-9 + d_in]
        values["ta_ref"] += [reference + 5e-9, reference + 10e-9]
        values["ta_div"] += [reference + 5e-9 + d_out, reference + 10.2e-9]
        later = reference + 5e-9 + max(d_out, 0.0)
        earlier = reference + 5e-9 + min(d_out, 0.0)
        values["clock_odd"] += [later + 0.6e-9, reference + 10.6e-9]
        values["clock_even"] += [later + 0.8e-9, reference + 10.8e-9]
        for number in range(monitor.TAPS):
            taps[number] += [earlier + 0.5e-9 + tap * (number + 1), reference + 12e-9]
            codes[number].append((later + 0.9e-9, (number < count) != (number % 2 == 0)))
        sign.append((later + 0.9e-9, lead))
    waves = {"time": time}
    for name, edges in values.items():
        node = f"xtdc.{name}" if name.startswith("clock") else name
        waves[f"v({node})"] = ramp(time, edges, rising_first=True)
    for number in range(monitor.TAPS):
        even = number % 2 == 0
        waves[f"v(xtdc.tap{number})"] = ramp(time, taps[number], rising_first=not even, start_high=even)
    for name, changes in [(f"code{number}", codes[number]) for number in range(monitor.TAPS)] + [("sign", sign)]:
        wave = np.zeros_like(time)
        for moment, level in changes:
            wave[time >= moment] = VDD if level else 0.0
        waves[f"v({name})"] = wave
    return waves


ARGUMENTS = ([-100 * PS, 5 * PS, 80 * PS], [-600 * PS, 30 * PS, 480 * PS], [12, 0, 9], [False, True, True])


def test_cycle_table_reads_differences_margins_and_codes():
    delta_in, delta_out, counts, signs = ARGUMENTS
    table = monitor.cycle_table(cycle_waves(*ARGUMENTS), VDD, cycles=3)
    assert table["delta_in"] == pytest.approx(delta_in, abs=0.01 * PS)
    assert table["delta_out"] == pytest.approx(delta_out, abs=0.01 * PS)
    assert list(table["passed"].sum(axis=1)) == counts
    assert list(table["sign"]) == signs
    # the line starts 0.5 ns after the earlier output, odd taps are clocked 0.6 ns and even ones 0.8 ns
    # after the later one
    assert table["margin"][1, 1] == pytest.approx(-0.1e-9 + 2 * 45 * PS - 30 * PS, abs=0.01 * PS)
    assert table["margin"][0, 0] == pytest.approx(-0.3e-9 + 45 * PS - 600 * PS, abs=0.01 * PS)
    assert table["tap"] == pytest.approx([45 * PS] * 3, abs=0.01 * PS)
    assert table["decided"].all()


def test_cycle_table_marks_a_code_between_the_rails():
    waves = cycle_waves(*ARGUMENTS)
    waves["v(code3)"][waves["time"] > 40e-9] = VDD / 2
    table = monitor.cycle_table(waves, VDD, cycles=3)
    # read at 34.3, 54.3 and 74.3 ns
    assert list(table["decided"][:, 3]) == [True, False, False]
    assert np.count_nonzero(~table["decided"]) == 2


def test_cycle_table_refuses_missing_and_garbled_waves():
    waves = cycle_waves(*ARGUMENTS)
    del waves["v(xtdc.tap7)"]
    with pytest.raises(ValueError, match="tap7"):
        monitor.cycle_table(waves, VDD, cycles=3)
    waves = cycle_waves(*ARGUMENTS)
    with pytest.raises(ValueError, match="reference edges"):
        monitor.cycle_table(waves, VDD, cycles=4)
    waves = cycle_waves(*ARGUMENTS)
    waves["v(sign)"][waves["time"] > 40e-9] = VDD / 2
    with pytest.raises(ValueError, match="between the rails"):
        monitor.cycle_table(waves, VDD, cycles=3)
    waves = cycle_waves(*ARGUMENTS)
    glitch = ramp(waves["time"], [21.5e-9, 22e-9], rising_first=True)
    waves["v(ta_div)"] = np.maximum(waves["v(ta_div)"], glitch)
    with pytest.raises(ValueError, match="ta_div"):
        monitor.cycle_table(waves, VDD, cycles=3)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "monitor_waves.txt"
    path.write_text("time v(ref_in)\n0 0\n1e-9 zero\n")
    with pytest.raises(ValueError, match="parse"):
        measure.read_wrdata(path)


def test_a_code_that_only_the_middle_apertures_find_still_counts():
    # cycles 16 ps either side of each threshold near full scale leave the aperture brackets wide, so the ends of
    # the brackets push some edges past their cycles
    edges = thresholds((40 * PS, 40 * PS), wide=(45, 90 * PS))
    places = []
    for side in (1, -1):
        places += [side * (edges[0] + np.array([-16, -6, 6, 16]) * PS)]
        places += [side * (edges[number] + np.array([-16, 16]) * PS) for number in (43, 44, 45, 46)]
        places += [side * np.array([edges[44] + 45 * PS])]
    inputs = np.sort(np.concatenate(places)) / 6.0
    figures = monitor.code_figures(sweep_table(widths=(40 * PS, 40 * PS), positive=edges, negative=edges, inputs=inputs))
    assert figures["codes_unbounded"] > 0
    assert abs(figures["lsb_code"]) == 45
    assert 90 / 6 - 0.1 <= figures["lsb_ps"] <= (90 + figures["aperture_bracket_ps"]) / 6 + 0.1


def test_each_cluster_refers_its_codes_through_its_own_line():
    even = thresholds((40 * PS, 40 * PS))
    wide = thresholds((40 * PS, 40 * PS), wide=(24, 70 * PS))
    inputs = clusters(wide, even)
    plain = monitor.code_figures(sweep_table(widths=(40 * PS, 40 * PS), positive=wide, inputs=inputs))
    # a ripple of 1.5 ps on the output leaves the referred widths as they were
    rippled = monitor.code_figures(sweep_table(widths=(40 * PS, 40 * PS), positive=wide, inputs=inputs, ripple=1.5 * PS))
    assert rippled["lsb_code"] == plain["lsb_code"] == 24
    assert rippled["lsb_middle_ps"] == pytest.approx(70 / 6, abs=0.3)
    assert rippled["lsb_middle_ps"] == pytest.approx(plain["lsb_middle_ps"], abs=0.3)
    # the line of a cluster at a gain of 3 refers its codes at that gain, not at the other clusters' 6
    steep = inputs.copy()
    far = np.abs(steep) > 100 * PS
    steep[far] = np.sign(steep[far]) * (100 * PS + (np.abs(steep[far]) - 100 * PS) * 2)
    delta_in = 30 * PS + steep
    table = sweep_table(widths=(40 * PS, 40 * PS), positive=wide, inputs=inputs)
    table["delta_in"] = delta_in
    figures = monitor.code_figures(table)
    assert figures["lsb_code"] == 24
    assert figures["lsb_middle_ps"] == pytest.approx(70 / 3, abs=0.6)


def test_a_code_edge_in_a_cluster_of_two_cycles_fails():
    with pytest.raises(ValueError, match="fewer than three"):
        monitor.referred(np.array([0, 1, 2, 10, 11]) * PS, np.array([0, 6, 12, 600, 606]) * PS, [603 * PS], gap=100 * PS)
    referred = monitor.referred(np.array([0, 1, 2, 10, 11, 12]) * PS, np.array([0, 6, 12, 600, 606, 612]) * PS,
                                [3 * PS, 603 * PS], gap=100 * PS)
    assert referred == pytest.approx([0.5 * PS, 10.5 * PS], abs=1e-3 * PS)
