import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import tuning

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tuning.py"
VOLTAGES = (0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25)


def linear_band(bottom, slope, voltage):
    return bottom * (1 + slope * (voltage - 0.45))


def rows(scale=None, slope=None, voltages=VOLTAGES):
    """Band k runs from 0.5 GHz times 1.05^k at 0.45 V and rises by half of that per volt."""
    scale = scale or (lambda band: 1.05**band)
    slope = slope or (lambda band: 0.5)
    lines = ["# band vtune_v frequency_hz vco_power_w outbuf_power_w"]
    for band in range(16):
        for voltage in voltages:
            frequency = linear_band(0.5e9 * scale(band), slope(band), voltage)
            lines.append(f"{band} {voltage} {frequency!r} {6e-3 * frequency / 1e9!r} {1e-3 * frequency / 1e9!r}")
    return lines


def write(tmp_path, lines):
    path = tmp_path / tuning.TABLE
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(tmp_path, lines):
    return tuning.figures(tuning.read_table(write(tmp_path, lines)))


def test_known_table(tmp_path):
    result = figures_of(tmp_path, rows())
    assert result["f_min_ghz"] == pytest.approx(0.5, rel=1e-9)
    assert result["f_max_ghz"] == pytest.approx(0.5 * 1.4 * 1.05**15, rel=1e-9)
    # (0.7 - 0.5 * 1.05) / (0.2 * 1.05) for every pair
    assert result["overlap_min_pct"] == pytest.approx(100 * 0.175 / 0.21, rel=1e-9)
    # the top step, ln(1.40 / 1.35) over 0.1 V, in every band
    assert result["kvco_min_rel"] == pytest.approx(10 * math.log(1.4 / 1.35), rel=1e-9)


def test_power_and_gain_at_one_gigahertz(tmp_path):
    result = figures_of(tmp_path, rows())
    # at 0.85 V band 10 runs at 0.977 GHz and band 11 at 1.026 GHz
    assert result["band_1ghz"] == 10
    assert result["vco_power_mw"] == pytest.approx(6.0, rel=1e-9)
    assert result["outbuf_power_mw"] == pytest.approx(1.0, rel=1e-9)
    assert result["kvco_1ghz_mhz_per_v"] == pytest.approx(0.5 * 0.5e3 * 1.05**10, rel=1e-9)


def test_swapped_bands_fail(tmp_path):
    lines = rows()
    body = lines[1:]
    swapped = [line.replace("3 ", "x ", 1) if line.startswith("3 ") else line for line in body]
    swapped = [line.replace("4 ", "3 ", 1) if line.startswith("4 ") else line for line in swapped]
    swapped = [line.replace("x ", "4 ", 1) if line.startswith("x ") else line for line in swapped]
    with pytest.raises(ValueError, match="band 4 is not above band 3"):
        figures_of(tmp_path, lines[:1] + swapped)


def test_smallest_overlap_first_or_last(tmp_path):
    # band 0 lowered by 5 %: pair 0 and 1 overlaps (0.7 * 0.95 - 0.525) / 0.21
    first = figures_of(tmp_path, rows(scale=lambda band: 1.05**band * (0.95 if band == 0 else 1)))
    assert first["overlap_min_pct"] == pytest.approx(100 * (0.665 - 0.525) / 0.21, rel=1e-9)
    # band 15 raised by 5 %: pair 14 and 15 overlaps (0.7 - 0.525 * 1.05) / (0.21 * 1.05)
    last = figures_of(tmp_path, rows(scale=lambda band: 1.05**band * (1.05 if band == 15 else 1)))
    assert last["overlap_min_pct"] == pytest.approx(100 * (0.7 - 0.55125) / 0.2205, rel=1e-9)


def test_smallest_gain_first_or_last(tmp_path):
    # a flatter band 0 or band 15 sets the smallest gain, ln(1.3 / 1.2625) over 0.1 V
    flat = 10 * math.log(1.3 / 1.2625)
    first = figures_of(tmp_path, rows(slope=lambda band: 0.375 if band == 0 else 0.5))
    assert first["kvco_min_rel"] == pytest.approx(flat, rel=1e-9)
    # band 15 moved up 10 % to stay above band 14
    last = figures_of(
        tmp_path,
        rows(scale=lambda band: 1.05**band * (1.1 if band == 15 else 1), slope=lambda band: 0.375 if band == 15 else 0.5),
    )
    assert last["kvco_min_rel"] == pytest.approx(flat, rel=1e-9)


def test_band_nearest_one_gigahertz_either_way(tmp_path):
    # nearest from below: band 10 at 0.977 GHz against band 11 at 1.026 GHz
    below = figures_of(tmp_path, rows())
    assert below["band_1ghz"] == 10
    # nearest from above: all bands 4 % up, band 10 at 1.016 GHz against band 9 at 0.968 GHz
    above = figures_of(tmp_path, rows(scale=lambda band: 1.04 * 1.05**band))
    assert above["band_1ghz"] == 10


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:-9], "bands \\[15\\] are missing"),
        (lambda lines: lines[:2] + lines[3:], "other control voltages"),
        (lambda lines: lines + ["3 0.45 nan 0.006 0.001"], "frequency is nan"),
        (lambda lines: lines + ["3 0.45 5e8 0.006"], "4 fields"),
        (lambda lines: lines + ["3 0.45 5e8 0.006 abc"], "not a number"),
        (lambda lines: lines + ["16 0.45 5e8 0.006 0.001"], "not 0 to 15"),
        (lambda lines: lines + ["3 0.45 5e8 0.006 0.001"], "twice"),
        (lambda lines: [line.replace(" 0.65 ", " 0.66 ") for line in lines], "no point at 0.65"),
    ],
)
def test_garbled_tables_fail(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        figures_of(tmp_path, change(rows()))


def test_falling_band_fails(tmp_path):
    lines = rows()
    # band 5 at 0.85 V put below its 0.75 V point
    lines = [line if not line.startswith("5 0.85 ") else "5 0.85 4e8 0.006 0.001" for line in lines]
    with pytest.raises(ValueError, match="band 5 falls"):
        figures_of(tmp_path, lines)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        tuning.read_table(tmp_path / "absent.txt")


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def lock_point(tmp_path):
    return tuning.at_frequency(tuning.read_table(write(tmp_path, rows())))


def write_pushing(tmp_path, runs):
    path = tmp_path / tuning.PUSHING_TABLE
    path.write_text("# band vtune_v supply_v frequency_hz\n" + "".join(f"{band} {tune!r} {supply!r} {frequency!r}\n"
                                                                        for band, tune, supply, frequency in runs))
    return path


def test_lock_point_of_the_known_table(tmp_path):
    point = lock_point(tmp_path)
    # band 10 reaches 1 GHz where 1 + 0.5 (v - 0.45) = 1 / (0.5 * 1.05^10)
    assert point["band"] == 10
    assert point["vtune_v"] == pytest.approx(0.45 + 2 * (1 / (0.5 * 1.05**10) - 1), abs=1e-3)


def test_supply_pushing_of_known_runs_in_either_order(tmp_path):
    point = lock_point(tmp_path)
    tune = point["vtune_v"]
    runs = [(10, tune, 1.75, 0.99e9), (10, tune, 1.85, 1.01e9)]
    assert tuning.supply_pushing(write_pushing(tmp_path, runs), point) == pytest.approx(200e6, rel=1e-9)
    assert tuning.supply_pushing(write_pushing(tmp_path, runs[::-1]), point) == pytest.approx(200e6, rel=1e-9)
    falling = [(10, tune, 1.75, 1.01e9), (10, tune, 1.85, 0.99e9)]
    assert tuning.supply_pushing(write_pushing(tmp_path, falling), point) == pytest.approx(-200e6, rel=1e-9)


@pytest.mark.parametrize("runs, message", [
    ([(10, None, 1.75, 0.99e9)], "two expected"),
    ([(11, None, 1.75, 0.99e9), (11, None, 1.85, 1.01e9)], "band 11"),
    ([(10, 0.80, 1.75, 0.99e9), (10, 0.80, 1.85, 1.01e9)], "lock point"),
    ([(10, None, 1.70, 0.99e9), (10, None, 1.90, 1.01e9)], "apart"),
    ([(10, None, 1.75, -0.99e9), (10, None, 1.85, 1.01e9)], "not positive"),
])
def test_supply_pushing_refuses_wrong_runs(tmp_path, runs, message):
    point = lock_point(tmp_path)
    runs = [(band, point["vtune_v"] if tune is None else tune, supply, frequency)
            for band, tune, supply, frequency in runs]
    with pytest.raises(ValueError, match=message):
        tuning.supply_pushing(write_pushing(tmp_path, runs), point)


def test_supply_pushing_refuses_a_missing_or_garbled_table(tmp_path):
    point = lock_point(tmp_path)
    with pytest.raises(ValueError, match="cannot read"):
        tuning.supply_pushing(tmp_path / "absent.txt", point)
    path = tmp_path / tuning.PUSHING_TABLE
    path.write_text("10 0.9 1.75\n")
    with pytest.raises(ValueError, match="fields"):
        tuning.supply_pushing(path, point)


def test_script_prints_figures(tmp_path):
    write(tmp_path, rows())
    tune = lock_point(tmp_path)["vtune_v"]
    write_pushing(tmp_path, [(10, tune, 1.75, 0.99e9), (10, tune, 1.85, 1.01e9)])
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "f_min_ghz = 0.5\n" in result.stdout
    assert "overlap_min_pct = 83.3333\n" in result.stdout
    assert "supply_pushing_mhz_per_v = 200\n" in result.stdout


def test_script_fails_without_the_pushing_runs(tmp_path):
    write(tmp_path, rows())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "supply pushing" in result.stderr or "cannot read" in result.stderr


def test_script_fails_without_figures(tmp_path):
    write(tmp_path, rows()[:-1] + ["15 1.25 nan nan nan"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    empty = run_script(tmp_path / "nowhere")
    assert empty.returncode != 0
    assert " = " not in empty.stdout
