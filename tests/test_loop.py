import numpy as np
import pytest

import loop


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


def test_filter_areas_sorts_capacitors_by_net():
    cells = """.subckt filter vdd vss vctrl vtrim_lo vtrim_mid vtrim_hi tune_sel0 tune_sel1 vtune
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr vctrl zero vss sky130_fd_pr__res_high_po_1p41 l=20
.ends
.subckt other a vss
xc a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
"""
    assert loop.filter_areas(cells) == {"zero": 3600.0, "vctrl": 100.0}
    with pytest.raises(loop.SimulationError):
        loop.filter_areas(cells.replace("xc2 vctrl", "xc2 vtune"))


def test_pump_code_scales_against_the_measured_gain():
    assert loop.pump_code(400e6) == 58
    assert loop.pump_code(800e6) == 29
    assert loop.pump_code(200e6) == 116
    assert loop.pump_code(50e6) == 127
    with pytest.raises(loop.SimulationError):
        loop.pump_code(-4e8)
