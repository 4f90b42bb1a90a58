import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice

TABLE = "tuning_table.txt"
PUSHING_TABLE = "pushing_table.txt"
# the deck's supply steps about its own vdd
PUSHING_STEP = 0.1
# the deck writes the control voltage with its printed digits
PUSHING_SLACK = 1e-3
BANDS = 16
WINDOW = (0.45, 1.25)
REQUIRED = (0.45, 0.65, 0.85, 1.05, 1.25)
TARGET_HZ = 1e9
# control voltages are written with at most a few decimals
VOLT_SLACK = 1e-6


def _find(points, voltage):
    for point in points:
        if abs(point[0] - voltage) < VOLT_SLACK:
            return point
    raise ValueError(f"no point at {voltage} V")


def read_table(path):
    """Rows of band, control voltage, frequency and supply powers, by band and rising voltage."""
    table = {}
    for line_number, (band, voltage, frequency, vco_power, outbuf_power) in spice.read_rows(
            path, ("band", "control voltage", "frequency", "vco power", "outbuf power")):
        if band != int(band) or not 0 <= band < BANDS:
            raise ValueError(f"line {line_number}: band {band:g} is not 0 to {BANDS - 1}")
        if frequency <= 0:
            raise ValueError(f"line {line_number}: frequency {frequency} is not positive")
        if vco_power <= 0 or outbuf_power <= 0:
            raise ValueError(f"line {line_number}: a supply power is not positive")
        points = table.setdefault(int(band), [])
        if any(abs(point[0] - voltage) < VOLT_SLACK for point in points):
            raise ValueError(f"line {line_number}: band {int(band)} has {voltage} V twice")
        points.append((voltage, frequency, vco_power, outbuf_power))

    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise ValueError(f"bands {missing} are missing")
    for band, points in table.items():
        points.sort()
        voltages = [point[0] for point in points]
        reference = [point[0] for point in table[0]]
        if len(voltages) != len(reference) or any(abs(a - b) > VOLT_SLACK for a, b in zip(voltages, reference)):
            raise ValueError(f"band {band} has other control voltages than band 0")
        for voltage in REQUIRED:
            _find(points, voltage)
        if voltages[0] < WINDOW[0] - VOLT_SLACK or voltages[-1] > WINDOW[1] + VOLT_SLACK:
            raise ValueError(f"band {band} has a point outside the control window")
    return table


def check_monotonic(table):
    """Frequency must rise with the control voltage in every band and with the band at every voltage."""
    for band, points in table.items():
        for low, high in zip(points, points[1:]):
            if high[1] <= low[1]:
                raise ValueError(f"band {band} falls from {low[0]} V to {high[0]} V")
    for band in range(BANDS - 1):
        for low, high in zip(table[band], table[band + 1]):
            if high[1] <= low[1]:
                raise ValueError(f"band {band + 1} is not above band {band} at {low[0]} V")


def _span(points):
    return _find(points, WINDOW[0])[1], _find(points, WINDOW[1])[1]


def f_min(table):
    return _span(table[0])[0]


def f_max(table):
    return _span(table[BANDS - 1])[1]


def overlap_min_pct(table):
    """Smallest overlap of adjacent bands over the window, as a share of the wider band."""
    worst = math.inf
    for band in range(BANDS - 1):
        low_bottom, low_top = _span(table[band])
        high_bottom, high_top = _span(table[band + 1])
        width = max(low_top - low_bottom, high_top - high_bottom)
        worst = min(worst, 100 * (low_top - high_bottom) / width)
    return worst


def kvco_min_rel(table):
    """Smallest (df/dv)/f between neighbouring points, taken as the log slope, per volt."""
    return min(
        math.log(high[1] / low[1]) / (high[0] - low[0])
        for points in table.values()
        for low, high in zip(points, points[1:])
    )


def at_frequency(table, target=TARGET_HZ):
    """Band, powers and gain where the band nearest the target at mid-window crosses it, or None."""
    middle = sum(WINDOW) / 2
    candidates = []
    for band, points in table.items():
        bottom, top = _span(points)
        if bottom <= target <= top:
            centre = min(points, key=lambda point: abs(point[0] - middle))[1]
            candidates.append((abs(centre - target), band))
    if not candidates:
        return None
    band = min(candidates)[1]
    points = table[band]
    for low, high in zip(points, points[1:]):
        if low[1] <= target <= high[1]:
            share = (target - low[1]) / (high[1] - low[1])
            return {
                "band": band,
                "vtune_v": low[0] + share * (high[0] - low[0]),
                "vco_power_w": low[2] + share * (high[2] - low[2]),
                "outbuf_power_w": low[3] + share * (high[3] - low[3]),
                "kvco_hz_per_v": (high[1] - low[1]) / (high[0] - low[0]),
            }
    return None


def supply_pushing(path, point):
    """Frequency change with supply at the lock point, from the deck's runs 50 mV below and above vdd in the band
    and at the control voltage that at_frequency found."""
    rows = spice.read_rows(path, ("band", "control voltage", "supply", "frequency"))
    if len(rows) != 2:
        raise ValueError(f"supply pushing has {len(rows)} runs, two expected")
    (_, (band_a, tune_a, supply_a, frequency_a)), (_, (band_b, tune_b, supply_b, frequency_b)) = rows
    for band, tune in ((band_a, tune_a), (band_b, tune_b)):
        if band != point["band"] or abs(tune - point["vtune_v"]) > PUSHING_SLACK:
            raise ValueError(f"supply pushing ran band {band:g} at {tune:.4f} V, the lock point is band "
                             f"{point['band']} at {point['vtune_v']:.4f} V")
    if abs(abs(supply_b - supply_a) - PUSHING_STEP) > PUSHING_SLACK:
        raise ValueError(f"supply pushing ran {supply_a:g} and {supply_b:g} V, {PUSHING_STEP:g} V apart expected")
    if frequency_a <= 0 or frequency_b <= 0:
        raise ValueError("a supply pushing frequency is not positive")
    return (frequency_b - frequency_a) / (supply_b - supply_a)


def figures(table):
    check_monotonic(table)
    result = {
        "f_min_ghz": f_min(table) / 1e9,
        "f_max_ghz": f_max(table) / 1e9,
        "overlap_min_pct": overlap_min_pct(table),
        "kvco_min_rel": kvco_min_rel(table),
    }
    point = at_frequency(table)
    if point is not None:
        result["vco_power_mw"] = point["vco_power_w"] * 1e3
        result["outbuf_power_mw"] = point["outbuf_power_w"] * 1e3
        result["kvco_1ghz_mhz_per_v"] = point["kvco_hz_per_v"] / 1e6
        result["band_1ghz"] = point["band"]
    return result


def summary(table):
    lines = ["band  f at 0.45 V  0.85 V  1.25 V (GHz)"]
    for band, points in sorted(table.items()):
        values = [_find(points, voltage)[1] / 1e9 for voltage in (0.45, 0.85, 1.25)]
        lines.append(f"{band:4d}  " + "  ".join(f"{value:.4f}" for value in values))
    return lines


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("tuning: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = read_table(Path(directory) / TABLE)
        result = figures(table)
        point = at_frequency(table)
        if point is None:
            raise ValueError("no band reaches 1 GHz inside the window, so there is no lock point for supply pushing")
        result["supply_pushing_mhz_per_v"] = supply_pushing(Path(directory) / PUSHING_TABLE, point) / 1e6
    except ValueError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for line in summary(table):
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
