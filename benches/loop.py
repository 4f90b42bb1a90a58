import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
from spice import (SimulationError, compile_model, cpu_figures, deck, logical_lines, printed_values, setting,
                   simulate, transient)

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("ta", "pfd", "pump", "filter", "vco", "bias", "divider", "outbuf", "tdc")

REFERENCE_PERIOD = 20e-9
RATIO = 20
TARGET = RATIO / REFERENCE_PERIOD
PUMP_CODE = 58
KVCO_NOMINAL = 400e6
WINDOW = (0.45, 1.25)
MIDDLE = 0.85
INITIAL_ERROR = 1e-9
START_ERROR = 100e-12
TRANSISTOR_CYCLES = 10
# The amplifier's first edge pair after the operating point gives no output difference (the amplifier bench and
# the fit discard theirs too), so the transistor run has one reference cycle before the ten that it counts.
TRANSISTOR_WARM_UP = 1
# cycles within this of the run's own null are not judged for sign
CORRECTION_FLOOR = 20e-12
# the specification's static phase error, the bound on the null of charge against error
STATIC_PHASE_ERROR = 120e-12
LOCK_CYCLES = 20
# Reference cycles of the settling run. The model's phase step from 1 ns at fast, the corner that settles last,
# stays inside 83 ps, room for errors a fifth larger than the model's, from its 31st edge, and the lock measure
# holds the 20 after that (doc/notes/loop.md).
SETTLING_CYCLES = 50

# the pad input crosses vdd/2 half a ramp plus one rc after the source starts
REFERENCE_RAMP = 0.5e-9
REFERENCE_LAG = REFERENCE_RAMP / 2 + 50 * 1e-12
# The amplifier starts from a mid-supply operating point and sends spurious output edges for
# about 5 ns at tt, so the detector stays clear until 12 ns, before any real edge leaves it.
CLEAR_RELEASE = 12e-9
# the stand-in's two output inverters
STANDIN_BUFFER_DELAY = 60e-12

# The whole loop's operating point fails its direct Newton attempt and is found by gmin stepping, so the runs that
# hold the amplifier go straight to gmin stepping, which lands on the same point in less time.
LOOP_OPTIONS = ("noopiter",)

# ring start-up: two ring nodes are held apart through the operating point
KICK = (("ring1", 0.0), ("ring2", 1.0))


def top_ports():
    for line in logical_lines((ROOT / "analog/nunta.spice").read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "nunta":
            return words[2:]
    raise SimulationError("analog/nunta.spice has no nunta subcircuit")


def top_body(standins, oscillator=None):
    """The nunta subcircuit with the named blocks replaced by their stand-ins."""
    unknown = set(standins) - set(BLOCKS)
    if unknown:
        raise SimulationError(f"no stand-in for {sorted(unknown)}")
    if "divider" in standins and "vco" not in standins:
        raise SimulationError("the divider stands in only together with the vco, as one divided oscillator")
    if "vco" in standins and oscillator is None:
        raise SimulationError("the oscillator stand-in needs its fitted tuning curve")
    body = []
    for line in logical_lines((ROOT / "analog/nunta.spice").read_text()):
        if line.lower().startswith(".include"):
            continue
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in standins:
            block = words[-1]
            if block == "divider":
                continue
            if block == "vco":
                values = dict(oscillator)
                if "divider" in standins:
                    values["ratio"] = RATIO
                    nodes = "vdd vss vtune osc div"
                else:
                    values["ratio"] = 1
                    nodes = "vdd vss vtune unused osc"
                parameters = " ".join(f"{key}={value:.12g}" for key, value in values.items())
                line = f"xoscillator {nodes} oscillator_standin {parameters}"
            else:
                line = " ".join(words[:-1]) + f" {block}_standin"
        body.append(line)
    return "\n".join(body) + "\n"


def controls(vdd, band, code=PUMP_CODE, through=0, boost=0, hold=0, release=True):
    levels = {"enable": 1, "through": through, "boost": boost, "hold": hold, "tune_sel0": 0, "tune_sel1": 0}
    for bit in range(4):
        levels[f"band{bit}"] = (band >> bit) & 1
    divide = RATIO // 2 - 8
    for bit in range(3):
        levels[f"p{bit}"] = (divide >> bit) & 1
    for bit in range(7):
        levels[f"pump{bit}"] = (code >> bit) & 1
    lines = []
    for name, level in levels.items():
        lines.append(f"vset_{name} set_{name} 0 {vdd * level:g}")
        lines.append(f"rset_{name} set_{name} {name} 1k")
    # the detector is cleared through the operating point and released before the first edge
    if release:
        lines.append(f"vset_clear set_clear 0 pwl(0 {vdd:g} {CLEAR_RELEASE - 0.2e-9:.6g} {vdd:g} {CLEAR_RELEASE:.6g} 0)")
    else:
        lines.append(f"vset_clear set_clear 0 {vdd:g}")
    lines.append("rset_clear set_clear clear 1k")
    return "\n".join(lines) + "\n"


# blocks whose operating point is taken from a run of them alone, and the oscillator's bias nets
SEED_BLOCKS = ("bias", "pump", "filter", "vco")
OSCILLATOR_BIAS = ("sum", "tune_source", "floor_source", "nbias", "pbias")
# two frequencies for the capacitance at vctrl: far below the zero and well above the pole
LOW_FREQUENCY = 1e3
HIGH_FREQUENCY = 50e6


def seed_nodes(values, blocks):
    """Block-level nets of the named blocks and the top nets between them, from an operating point print."""
    nodes = {}
    for name, value in values.items():
        if not np.isfinite(value) or "#" in name:
            continue
        parts = name.split(".")
        if len(parts) == 1 and name in TOP_SEEDED:
            nodes[name] = value
        elif len(parts) == 2 and parts[0] in {f"x{block}" for block in blocks}:
            if parts[0] == "xvco" and parts[1] not in OSCILLATOR_BIAS:
                continue
            nodes[name] = value
    return nodes


# nets between the seeded blocks; vctrl is preset on its own
TOP_SEEDED = ("ibias", "vtrim_lo", "vtrim_mid", "vtrim_hi", "vtune")


def capacitances(low, high):
    """Whole capacitance at vctrl and at the zero node, from the imaginary admittance at two frequencies."""
    total = _susceptance_capacitance("low", low, LOW_FREQUENCY)
    pole = _susceptance_capacitance("high", high, HIGH_FREQUENCY)
    if not 0 < pole < total:
        raise SimulationError(f"capacitance at vctrl {pole:.4g} F is not below the total {total:.4g} F")
    return {"vctrl": pole, "zero": total - pole}


def _susceptance_capacitance(name, imaginary, frequency):
    try:
        value = float(imaginary)
    except (TypeError, ValueError):
        raise SimulationError(f"the {name} frequency admittance is not a number: {imaginary!r}")
    # the source's current flows into its positive node, so the load's admittance is its negative
    capacitance = -value / (2 * np.pi * frequency)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise SimulationError(f"the {name} frequency admittance {value!r} gives no positive capacitance")
    return capacitance


def seed_circuit(vdd, fit, control, blocks=SEED_BLOCKS):
    """Bias, pump, filter and oscillator alone at the preset codes, with vctrl held at the preset voltage."""
    wanted = {f"x{block}" for block in blocks}
    body = [line for line in logical_lines(top_body(())) if line.split() and line.split()[0] in wanted]
    nets = {word for line in body for word in line.split()[1:-1]}
    wires = [line for line in logical_lines(top_body(()))
             if line.startswith("cw_") and line.split()[1] in nets]
    lines = ["vdd vdd 0 {vdd}", controls(vdd, fit["band"], fit["code"])]
    # detector idle, as after its clear
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines += [f"vset_{name} set_{name} 0 {vdd * level:g}", f"rset_{name} set_{name} {name} 1k"]
    lines.append(f"vcontrol vctrl 0 dc {control:.6g} ac 1")
    lines += [line.replace(" vss ", " 0 ") for line in body + wires]
    return "\n".join(lines) + "\n"


def seed(folder, vdd, fit, control, name):
    """Operating point of the seeded blocks and the capacitance that the pump charges at vctrl."""
    script = "\n".join([
        "op", "print all",
        f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}", "let seed_low = imag(vcontrol#branch)", "print seed_low",
        f"ac lin 1 {HIGH_FREQUENCY:g} {HIGH_FREQUENCY:g}", "let seed_high = imag(vcontrol#branch)", "print seed_high"])
    log = simulate(deck(f"nunta {name}", seed_circuit(vdd, fit, control), script), folder, name)
    values = printed_values(log)
    for key in ("seed_low", "seed_high", "ibias"):
        if key not in values:
            raise SimulationError(f"{name}: the log has no value of {key}")
    nodes = seed_nodes(values, SEED_BLOCKS)
    missing = [block for block in SEED_BLOCKS if not any(node.startswith(f"x{block}.") for node in nodes)]
    if missing:
        raise SimulationError(f"{name}: no operating point printed for {missing}")
    # the beta multiplier's zero-current state leaves ibias near a threshold below its running level
    if not 0.4 < values["ibias"] < 0.8:
        raise SimulationError(f"{name}: ibias {values['ibias']:.3f} V, the bias is not running")
    return nodes, capacitances(values["seed_low"], values["seed_high"])


def seed_lines(nodes, standins, prefix):
    """Initial conditions that start the whole loop from the seeded blocks' operating point."""
    seeded = [block for block in SEED_BLOCKS + DIVIDED_BLOCKS + ("pfd",) if block not in standins]
    ports = set(top_ports())
    lines = []
    for name, value in sorted(nodes.items()):
        block = name.split(".")[0][1:] if "." in name else None
        if block is not None and block not in seeded:
            continue
        if block is None and name in ("vtune",) + DIVIDED_NETS and "vco" in standins:
            continue
        if name == "xfilter.zero":
            continue
        # a port of the top cell is the bench's own net
        net = name if block is None and name in ports else prefix + name
        lines.append(f".ic v({net})={value:.6g}")
    return "\n".join(lines) + "\n"


# blocks and nets that the divided seed adds to the seeded ones
DIVIDED_BLOCKS = ("divider", "outbuf")
DIVIDED_NETS = ("osc", "div", "clk_out")
# the amplifier's divided input, switching charge over vdd at tt (4.28 fC)
AMPLIFIER_INPUT = 2.4e-15


def divided_seed(folder, vdd, fit, control, name, state=False, cycles=None):
    """The seeded blocks with the ring, divider and output buffer running at a held vctrl: a divided edge in steady
    cycles, the period after it, the mean of the MEAN_PERIODS whole periods after it and, with state, every node just
    after that edge. The whole loop started from that state runs on in the same cycle, so its first divided edge
    comes a period less the snapshot's delay after its start, and no run of the whole loop is needed to place the
    reference."""
    circuit = (seed_circuit(vdd, fit, control, SEED_BLOCKS + DIVIDED_BLOCKS) + f"cload clk_out 0 100f\n"
               f"camplifier div 0 {AMPLIFIER_INPUT:g}\n" + kick("", vdd))
    stop = ((SEED_CYCLES if cycles is None else cycles) + 0.6) * REFERENCE_PERIOD
    control_lines = ("set numdgt=12\noption method=trap\noption klu\noption bypass=1\n"
                     f"save v(div)\ntran 20p {stop:.9g} 0 {step(())}\nrusage all\nset wr_singlescale\nset wr_vecnames\n"
                     f"wrdata {name}.txt v(div)")
    log = simulate(deck(f"nunta {name}", circuit, control_lines), folder, name)
    table = measure.read_wrdata(folder / f"{name}.txt")
    edges = measure.crossings(table["time"], table["v(div)"], vdd / 2)
    edge, period = steady_edge(edges, name)
    mean = mean_period(edges, name) if cycles is not None else period
    if not state:
        return None, None, mean, cpu_figures(log)
    # the same run again to just after the edge, keeping every node at its last points only
    snapshot = edge + SNAPSHOT_DELAY
    control_lines = ("set numdgt=12\noption method=trap\noption klu\noption bypass=1\n"
                     f"tran 20p {snapshot:.9g} {snapshot - 40e-12:.9g} {step(())}\nrusage all\n"
                     f"set filetype=ascii\nwrite {name}_state.raw")
    simulate(deck(f"nunta {name}_state", circuit, control_lines), folder, name + "_state")
    last = read_raw_point(folder / f"{name}_state.raw", -1)
    blocks = {f"x{block}" for block in ("vco",) + DIVIDED_BLOCKS}
    nodes = {node: value for node, value in last.items()
             if "#" not in node and (node in DIVIDED_NETS or node.split(".")[0] in blocks)}
    if not any(node.startswith("xdivider.") for node in nodes) or "xvco.ring1" not in nodes:
        raise SimulationError(f"{name}: the state holds no divider or ring node")
    return nodes, period - SNAPSHOT_DELAY, mean, cpu_figures(log)


# a first cycle that may be short and three whole ones
SEED_CYCLES = 4
# The corrected period is the mean of eight whole periods after the first steady edge, which a run of eleven
# cycles holds after a short first cycle.
MEAN_PERIODS = 8
MEAN_CYCLES = 11
# One step of the fitted gain on the mean of eight periods. The single period that the bench corrected on before
# scatters by about 8 ps, which made the double step. A second step would cost a third of the transistor thread's
# margin under its cap at fast.
PERIOD_TOLERANCE = 2e-12
CORRECTIONS = 1
# the snapshot is taken this long after its divided edge, well clear of it
SNAPSHOT_DELAY = 1e-9


def steady_edge(edges, name):
    """The first divided edge with a whole period before and after it, and the period after it."""
    edges = np.sort(np.asarray(edges, dtype=float))
    whole = np.abs(np.diff(edges) / REFERENCE_PERIOD - 1) <= 0.05
    for index in range(1, edges.size - 1):
        if whole[index - 1] and whole[index]:
            return edges[index], edges[index + 1] - edges[index]
    raise SimulationError(f"{name}: divided edges at {np.round(edges * 1e9, 3)} ns hold no edge with a whole "
                          "period before and after it")


def mean_period(edges, name, periods=MEAN_PERIODS):
    """Mean of the given number of periods after the first steady edge, each a whole reference period within 5%."""
    edges = np.sort(np.asarray(edges, dtype=float))
    first, _ = steady_edge(edges, name)
    index = int(np.flatnonzero(edges == first)[0])
    if edges.size < index + periods + 1:
        raise SimulationError(f"{name}: {edges.size - index - 1} divided periods after the first steady edge, "
                              f"{periods} needed")
    span = edges[index:index + periods + 1]
    if np.any(np.abs(np.diff(span) / REFERENCE_PERIOD - 1) > 0.05):
        raise SimulationError(f"{name}: divided periods {np.round(np.diff(span) * 1e9, 3)} ns are not all whole")
    return float((span[-1] - span[0]) / periods)


def corrections(measure_at, control, kvco, tolerance=PERIOD_TOLERANCE, limit=CORRECTIONS):
    """Steps of the fitted gain on the mean divided period that measure_at(control, last) returns, until it lies within
    tolerance of the reference period or limit steps are taken; last is True for the run after the final step. The
    control voltages and periods in order."""
    history = []
    for step_index in range(limit + 1):
        period = measure_at(control, step_index == limit)
        history.append((control, period))
        if abs(period - REFERENCE_PERIOD) <= tolerance or step_index == limit:
            return history
        control = corrected_control(control, period, kvco)
    return history


def read_raw_point(path, point=0):
    """Node voltages of one point of an ascii ngspice raw file (0 the first, -1 the last), by lower-case name."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path} is not an ascii raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise SimulationError(f"{path}: variable line '{line}' not understood")
        names.append((fields[1].lower(), fields[2]))
    fields = " ".join(lines[values_at:]).split()
    if points < 1 or len(fields) != points * (count + 1):
        raise SimulationError(f"{path}: {len(fields)} values, {points} points of {count} expected")
    index = point if point >= 0 else points + point
    if not 0 <= index < points:
        raise SimulationError(f"{path} has no point {point}")
    first = index * (count + 1) + 1
    values = {}
    for (node, kind), field in zip(names, fields[first:first + count]):
        if kind != "voltage":
            continue
        node = node[2:-1] if node.startswith("v(") and node.endswith(")") else node
        try:
            values[node] = float(field)
        except ValueError as error:
            raise SimulationError(f"{path}: {node} is '{field}'") from error
        if not math.isfinite(values[node]):
            raise SimulationError(f"{path}: {node} is {field}")
    return values


# the detector and its outputs, settled alone
DETECTOR_NETS = ("up", "upb", "dn", "dnb")
# half a reference period, which holds the detector's start from mid-supply
DETECTOR_SETTLE_CYCLES = 0.5


def detector_seed(folder, vdd, fit, name):
    """The detector alone, clear and with both inputs low, run until it has settled. At the whole loop's operating
    point its outputs sit near mid-supply though it is clear; its settled state as initial conditions holds them low
    from the start."""
    body = [line for line in logical_lines(top_body(())) if line.split() and line.split()[0] == "xpfd"]
    nets = {word for line in body for word in line.split()[1:-1]}
    wires = [line for line in logical_lines(top_body(())) if line.startswith("cw_") and line.split()[1] in nets]
    lines = ["vdd vdd 0 {vdd}", "vta_ref ta_ref 0 0", "vta_div ta_div 0 0", controls(vdd, fit["band"], fit["code"], release=False)]
    lines += [line.replace(" vss ", " 0 ") for line in body + wires if not line.startswith(("cw_ta_ref", "cw_ta_div"))]
    stop = DETECTOR_SETTLE_CYCLES * REFERENCE_PERIOD
    control_lines = ("set numdgt=12\noption method=trap\noption klu\n"
                     f"tran 20p {stop:.9g} 0 20p\nrusage all\nset filetype=ascii\nwrite {name}.raw")
    simulate(deck(f"nunta {name}", "\n".join(lines) + "\n", control_lines), folder, name)
    state = read_raw_point(folder / f"{name}.raw", -1)
    nodes = {node: value for node, value in state.items()
             if "#" not in node and (node in DETECTOR_NETS or node.startswith("xpfd."))}
    for net, level in (("up", 0), ("dn", 0), ("upb", vdd), ("dnb", vdd)):
        if abs(nodes.get(net, math.nan) - level) > 0.05 * vdd:
            raise SimulationError(f"{name}: {net} settles at {nodes.get(net)} V, not {level:g} with the detector clear")
    return nodes


def starting_level(table, level, vdd, name):
    """The whole loop's divided clock must start where the divided seed's did, or the reference is misplaced."""
    start = float(table["v(div)"][0])
    if abs(start - level) > 0.1 * vdd:
        raise SimulationError(f"{name}: the divided clock starts at {start:.3f} V, the edge seed held {level:.3f} V")


def fit_oscillator(fit, standins):
    return {key: fit[key] for key in ("f0", "k1", "k2", "k3")} | {"v0": MIDDLE} if "vco" in standins else None


SCAN_START = 5e-9
SCAN_SETTLE = 3e-9


def steps(values, length):
    """A source that holds each value for one segment, after a start-up lead."""
    points = [f"0 {values[0]:.6g}"]
    for index, value in enumerate(values):
        start = SCAN_START + index * length
        points += [f"{start + 0.2e-9:.6g} {value:.6g}", f"{start + length:.6g} {value:.6g}"]
    return "pwl(" + " ".join(points) + ")"


def kick(prefix, vdd):
    return ".ic " + " ".join(f"v({prefix}xvco.{node})={level * vdd:g}" for node, level in KICK) + "\n"


def tuning_scan(folder, vdd, bands, tunes, length, name, largest=None, extra=""):
    """Frequency of the transistor ring, loaded as in the loop, in each step of bands and control voltages."""
    lines = ["vdd vdd 0 {vdd}", f"vtune_source tune_source 0 {steps(tunes, length)}",
             "rtune tune_source vtune 2k", "cw_vtune vtune 0 15f"]
    for bit in range(4):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        lines += [f"vband{bit} band{bit}_source 0 {steps(levels, length)}", f"rband{bit} band{bit}_source band{bit} 1k"]
    divide = RATIO // 2 - 8
    for bit in range(3):
        lines.append(f"vp{bit} p{bit} 0 {vdd * ((divide >> bit) & 1):g}")
    lines += ["xvco vdd 0 vtune band0 band1 band2 band3 osc vco", "xdivider vdd 0 osc p0 p1 p2 div divider",
              "xoutbuf vdd 0 osc clk_out outbuf", "cw_osc osc 0 7.5f", "cw_div div 0 21f", "cw_clk_out clk_out 0 3f",
              "cload clk_out 0 100f"]
    circuit = "\n".join(lines) + "\n" + kick("", vdd) + extra
    stop = SCAN_START + len(tunes) * length
    analysis = f"tran 10p {stop:.6g}" if largest is None else f"option bypass=1\ntran 10p {stop:.6g} 0 {largest:.6g}"
    control = f"save v(osc)\nset numdgt=12\noption method=trap\noption klu\n{analysis}\nset wr_singlescale\nset wr_vecnames\nwrdata {name}.txt v(osc)"
    simulate(deck(f"nunta {name}", circuit, control), folder, name)
    table = measure.read_wrdata(folder / f"{name}.txt")
    edges = measure.crossings(table["time"], table["v(osc)"], vdd / 2)
    result = []
    for index in range(len(tunes)):
        start = SCAN_START + index * length + SCAN_SETTLE
        inside = edges[(edges >= start) & (edges < start - SCAN_SETTLE + length)]
        if inside.size < 4:
            raise SimulationError(f"{name} step {index}: the ring gave {inside.size} edges")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def fit_curve(tunes, curve, target=TARGET, middle=MIDDLE, window=WINDOW):
    """Cubic tuning curve about the middle of the window, and the control voltage that gives the target."""
    tunes, curve = np.asarray(tunes, dtype=float), np.asarray(curve, dtype=float)
    if tunes.size < 5 or tunes.size != curve.size or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
        raise SimulationError(f"a tuning curve needs five or more positive frequencies: {curve}")
    if np.any(np.diff(curve) <= 0):
        raise SimulationError(f"the tuning curve is not monotonic: {curve}")
    offsets = tunes - middle
    k3, k2, k1, f0 = np.polyfit(offsets, curve, 3)
    roots = np.roots([k3, k2, k1, f0 - target])
    inside = [root.real + middle for root in roots
              if abs(root.imag) < 1e-6 * abs(root) + 1e-12 and window[0] <= root.real + middle <= window[1]]
    if not inside:
        raise SimulationError(f"the curve does not reach {target / 1e9:g} GHz inside the window: {curve}")
    lock = min(inside, key=lambda value: abs(value - middle))
    residual = float(np.max(np.abs(np.polyval([k3, k2, k1, f0], offsets) / curve - 1)))
    kvco = float(np.polyval([3 * k3, 2 * k2, k1], lock - middle))
    return {"lock": float(lock), "f0": float(f0), "k1": float(k1), "k2": float(k2), "k3": float(k3),
            "residual": residual, "kvco": kvco}


def nearest_band(frequencies, target=TARGET):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != 16 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise SimulationError(f"a band scan needs 16 positive frequencies: {frequencies}")
    return int(np.argmin(np.abs(np.log(frequencies / target))))


# a segment holds five cycles of the slowest ring after its settling time
SCAN_LENGTH = 16e-9


def fit_tuning(folder, vdd):
    """Band nearest the target at mid-window, and a cubic fit of its tuning curve."""
    middle = tuning_scan(folder, vdd, list(range(16)), [MIDDLE] * 16, SCAN_LENGTH, "bands")
    band = nearest_band(middle)
    tunes = list(np.linspace(*WINDOW, 7))
    curve = tuning_scan(folder, vdd, [band] * len(tunes), tunes, SCAN_LENGTH, "curve")
    fit = fit_curve(tunes, curve)
    return {"band": band, "code": pump_code(fit["kvco"])} | fit


def pump_code(kvco):
    """The code that the bandwidth trim would set: the nominal code scaled against the measured gain."""
    if not kvco > 0:
        raise SimulationError(f"oscillator gain {kvco} is not positive")
    return int(min(127, max(1, round(PUMP_CODE * KVCO_NOMINAL / kvco))))


def bench_circuit(vdd, fit, reference_delay, standins, oscillator, prefix="xnunta."):
    lines = ["vdd vdd 0 {vdd}"]
    if reference_delay is None:
        lines.append("vreference reference_source 0 0")
    else:
        high = REFERENCE_PERIOD / 2 - REFERENCE_RAMP
        lines.append(f"vreference reference_source 0 pulse(0 {vdd:g} {reference_delay:.12g} {REFERENCE_RAMP:g} "
                     f"{REFERENCE_RAMP:g} {high:.6g} {REFERENCE_PERIOD:g})")
    lines += ["rreference reference_source ref_in 50", "cpad ref_in 0 1p", "cload clk_out 0 100f"]
    # with no reference the detector is held clear, so that the pump leaves vctrl at its preset
    lines.append(controls(vdd, fit["band"], fit["code"], release=reference_delay is not None))
    lines.append(top_body(standins, oscillator))
    ports = top_ports()
    lines.append("xnunta " + " ".join("0" if port == "vss" else port for port in ports) + " nunta")
    lines.append(f".ic v({prefix}vctrl)={fit['lock']:.6g} v({prefix}xfilter.zero)={fit['lock']:.6g}")
    # The whole loop's operating point can land on the beta multiplier's zero-current state, so
    # the bias, pump, filter and oscillator bias start from their operating point alone.
    lines.append(seed_lines(fit["seed"], standins, prefix))
    # a state from the divided seed already holds the ring's start
    if "vco" not in standins and "xvco.ring1" not in fit["seed"]:
        lines.append(kick(prefix, vdd))
    return "\n".join(lines) + "\n"


def first_divided_edge(folder, vdd, fit, standins, oscillator, osdi, after, name):
    """The first divided edge after a time and the period that follows, with the reference held low."""
    circuit = bench_circuit(vdd, fit, None, standins, oscillator)
    # the divider's first cycle depends on its operating point and may be long, so the run holds two periods after it
    table, _ = transient(folder, name, circuit, after + 2.6 * REFERENCE_PERIOD, ["v(div)"], osdi, step(standins),
                         LOOP_OPTIONS)
    edges = measure.crossings(table["time"], table["v(div)"], vdd / 2)
    edges = edges[edges > after]
    if edges.size < 2:
        raise SimulationError(f"{name}: divided edges at {np.round(edges * 1e9, 3)} ns, wanted two after {after * 1e9:g} ns")
    period = edges[1] - edges[0]
    if abs(period / REFERENCE_PERIOD - 1) > 0.05:
        raise SimulationError(f"{name}: divided period {period * 1e9:.3f} ns, not near {REFERENCE_PERIOD * 1e9:g} ns")
    return edges[0], period


def corrected_control(control, period, kvco):
    """One step of the fitted gain that brings the divided period measured at a control voltage to the reference's."""
    control = float(control)
    if not (period > 0 and kvco > 0):
        raise SimulationError(f"a correction needs a positive period and gain, not {period} and {kvco}")
    return control + (TARGET - RATIO / period) / kvco


# divides every largest step, for the convergence check of make loop-step
STEP_DIVISOR = 1


def step(standins):
    """Largest time step, 10 a cycle of the oscillator when transistors carry it."""
    largest = 50e-12 if {"vco", "divider"} <= set(standins) else 100e-12
    return f"{largest / STEP_DIVISOR:.6g}"


# The amplifier's chains run from its input edges to its output edges 4 to 7 ns later, and in acquisition the
# divided edge comes up to 1 ns after the reference, so the fine step spans this window about each reference edge.
FINE_WINDOW = (-1.5e-9, 9e-9)
FINE_RAMP = 0.1e-9
# largest step in the window; none leaves the whole run at the largest step
FINE_STEP = None
# the clock's rate outside the window, too slow to cut any step
QUIET_RATE = 1e8


def fine_clock(first_edge, cycles, fine_step, window=FINE_WINDOW, period=REFERENCE_PERIOD):
    """A triangle clock that runs at one cycle a fine step through the window about each reference edge and idles
    elsewhere. Its corners are temporary breakpoints, onto which ngspice cuts its step without restarting it small
    as after a source's breakpoint, so the step stays at most the fine step in the window and returns to the
    largest step in the rest of the cycle."""
    fine_step = float(fine_step)
    if not (np.isfinite(fine_step) and 0 < fine_step < window[1] - window[0] < period - 2 * FINE_RAMP):
        raise SimulationError(f"a fine step of {fine_step!r} s does not fit the window {window}")
    if first_edge + window[0] - FINE_RAMP <= 0:
        raise SimulationError(f"the window about the first edge at {first_edge:.4g} s starts before the run")
    points = ["0 0"]
    for cycle in range(cycles):
        start = first_edge + cycle * period + window[0]
        stop = first_edge + cycle * period + window[1]
        for time, level in ((start - FINE_RAMP, 0), (start, 1), (stop, 1), (stop + FINE_RAMP, 0)):
            points.append(f"{time:.12g} {level}")
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ("vfine_window fine_window 0 pwl(" + "\n+ ".join(rows) + ")\n"
            "afine fine_window fine_clock fine_clock\n"
            f".model fine_clock triangle(cntl_array=[0 1] freq_array=[{QUIET_RATE:g} {1 / fine_step:.6e}] "
            "out_low=0 out_high=1 duty_cycle=0.5)\n"
            "rfine fine_clock 0 1k\n")


def edges_of(table, vdd):
    reference = measure.crossings(table["time"], table["v(ref_in)"], vdd / 2)
    divided = measure.crossings(table["time"], table["v(div)"], vdd / 2)
    return reference, divided


def settling_stop(delay, cycles):
    """The end of a run whose reference source starts at delay, half a period after its last counted edge."""
    if not isinstance(cycles, (int, np.integer)) or cycles < LOCK_CYCLES + 1:
        raise SimulationError(f"a settling run needs a whole number of at least {LOCK_CYCLES + 1} cycles, not {cycles!r}")
    return delay + (cycles - 0.5) * REFERENCE_PERIOD


def settling(folder, vdd, fit, standins, osdi, cycles, name="settling"):
    """Closed loop from the preset band, pump code and vctrl, and a 1 ns initial phase error, for a count of
    reference cycles."""
    oscillator = fit_oscillator(fit, standins)
    if {"vco", "divider"} <= set(standins):
        # the divided stand-in starts at phase zero, high, falls a quarter and rises three quarters of a period in
        lead = 0.75 * REFERENCE_PERIOD + STANDIN_BUFFER_DELAY
        fit = fit | {"seed": fit["seed"] | detector_seed(folder, vdd, fit, name + "_detector_seed")}
    else:
        lead, _ = first_divided_edge(folder, vdd, fit, standins, oscillator, osdi, INITIAL_ERROR + 1e-9, name + "_edges")
    delay = lead - INITIAL_ERROR - REFERENCE_LAG
    circuit = bench_circuit(vdd, fit, delay, standins, oscillator)
    stop = settling_stop(delay, cycles)
    if FINE_STEP is not None:
        circuit += fine_clock(delay + REFERENCE_LAG, cycles, FINE_STEP / STEP_DIVISOR)
    table, log = transient(folder, name, circuit, stop, ["v(ref_in)", "v(div)", "v(xnunta.vctrl)"], osdi, step(standins),
                           LOOP_OPTIONS)
    reference, divided = edges_of(table, vdd)
    if reference.size != cycles:
        raise SimulationError(f"{name}: {reference.size} reference edges, {cycles} expected")
    errors = measure.phase_errors(reference, divided)
    locked = measure.locked(reference, divided, table["time"], table["v(xnunta.vctrl)"], cycles=LOCK_CYCLES)
    inside = np.abs(errors) <= 100e-12
    settle = np.nan
    for index in range(errors.size):
        if inside[index:].all():
            settle = reference[index]
            break
    return {"locked": int(locked), "initial_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
            "settle_ns": settle * 1e9, "cycles": errors.size} | cpu_figures(log), errors, stop


def judged_correction(errors, charges):
    """Whether each cycle's charge has the sign of its error about the null of charge against error, with a
    positive slope and the null inside the static phase error; the null and the slope beside it."""
    null, slope = measure.correction_null(errors, charges)
    ok = bool(slope > 0 and abs(null) <= STATIC_PHASE_ERROR
              and measure.correction_ok(errors, charges, CORRECTION_FLOOR, null))
    return ok, null, slope


def transistor_cycles(folder, vdd, fit, osdi):
    """Ten reference cycles on transistors alone, started in lock with a small phase error."""
    runs = []

    def measured(control, last):
        # the running state is kept from the run after the last step, or from one already inside the tolerance
        name = f"transistor_preset{len(runs)}"
        runs.append(divided_seed(folder, vdd, fit, control, name, state=True, cycles=MEAN_CYCLES) if last
                    else divided_seed(folder, vdd, fit, control, name, cycles=MEAN_CYCLES))
        return runs[-1][2]

    history = corrections(measured, fit["lock"], fit["kvco"])
    control = history[-1][0]
    preset_period = history[0][1]
    if runs[-1][0] is None:
        runs[-1] = divided_seed(folder, vdd, fit, control, f"transistor_preset{len(runs)}", state=True,
                                cycles=MEAN_CYCLES)
    divided_state, lead, period, _ = runs[-1]
    nodes, capacitance = seed(folder, vdd, fit, control, "transistor_seed")
    detector = detector_seed(folder, vdd, fit, "transistor_detector_seed")
    started = fit | {"lock": control, "seed": nodes | divided_state | detector}
    delay = lead - START_ERROR - REFERENCE_LAG
    circuit = bench_circuit(vdd, started, delay, (), None)
    stop = delay + (TRANSISTOR_WARM_UP + TRANSISTOR_CYCLES + 0.5) * REFERENCE_PERIOD
    vectors = ["v(ref_in)", "v(div)", "v(xnunta.osc)", "v(xnunta.vctrl)", "v(xnunta.xfilter.zero)", "i(vdd)"]
    table, log = transient(folder, "transistor", circuit, stop, vectors, osdi, step(()), LOOP_OPTIONS)
    starting_level(table, divided_state["div"], vdd, "transistor")
    reference, divided = edges_of(table, vdd)
    reference = reference[reference < stop - 0.5 * REFERENCE_PERIOD]
    if reference.size != TRANSISTOR_WARM_UP + TRANSISTOR_CYCLES:
        raise SimulationError(f"transistor run: {reference.size} reference edges, "
                              f"{TRANSISTOR_WARM_UP + TRANSISTOR_CYCLES} expected")
    reference = reference[TRANSISTOR_WARM_UP:]
    oscillator_edges = measure.crossings(table["time"], table["v(xnunta.osc)"], vdd / 2)

    span = divided[(divided >= reference[0] - REFERENCE_PERIOD / 2) & (divided < reference[-1] + REFERENCE_PERIOD / 2)]
    per_divided = measure.cycle_counts(oscillator_edges, span)
    # windows centred on the reference edges, so a phase error of either sign counts once
    per_reference = measure.cycle_counts(divided, reference - REFERENCE_PERIOD / 2)
    count_ok = bool(np.all(per_divided == RATIO) and np.all(per_reference == 1))

    errors = measure.phase_errors(reference, divided)
    samples_zero = np.interp(reference, table["time"], table["v(xnunta.xfilter.zero)"])
    samples_control = np.interp(reference, table["time"], table["v(xnunta.vctrl)"])
    charges = capacitance["zero"] * np.diff(samples_zero) + capacitance["vctrl"] * np.diff(samples_control)
    np.savetxt(folder / "transistor_cycles.txt", np.column_stack((errors[:-1], charges)), header="error_s charge_c")
    # The loop rests where the amplified difference and the pump's offset cancel, not at zero, so each cycle's sign
    # is judged about the null of the run's own charge against error. The null itself is the offset bench's row.
    correction_ok, null, slope = judged_correction(errors[:-1], charges)

    power = measure.average_power(table["time"], -table["i(vdd)"], vdd, reference[0], reference[-1])
    return {"count_ok": int(count_ok), "correction_ok": int(correction_ok), "power_mw": power * 1e3,
            "preset_period_ns": preset_period * 1e9, "vctrl_corrected": control, "start_period_ns": period * 1e9,
            "corrections": len(history) - 1, "period_error_ps": (period - REFERENCE_PERIOD) * 1e12,
            "c_vctrl_pf": capacitance["vctrl"] * 1e12, "c_zero_pf": capacitance["zero"] * 1e12,
            "start_error_ps": errors[0] * 1e12, "end_error_ps": errors[-1] * 1e12, "null_ps": null * 1e12,
            "errors_largest_ps": float(np.max(np.abs(errors))) * 1e12,
            "charge_slope_fc_per_ps": slope * 1e3,
            "counts_min": int(per_divided.min()), "counts_max": int(per_divided.max())} | cpu_figures(log)


# model bench

MODEL_RATIOS = (16, 18, 20, 22, 24)
TEMPERATURE_ENDS = (-40.0, 125.0)
BANDWIDTH_TARGET = 1.91e6
JITTER_RATIO = 20
LOGIC_FIGURES = ("locked", "band", "trim_code", "cal_fail")


def other_ends(temperature):
    """The temperature ends that need a fit of their own; the corner's own fit serves the end at its temperature."""
    return tuple(end for end in TEMPERATURE_ENDS if end != temperature)


def model_modules():
    sys.path.insert(0, str(ROOT / "model"))
    import fit
    import loop_gain
    return fit, loop_gain


def logic_figures(text, name):
    """Figures of one cold start of the logic bench; each of them must be there and lock_time_us once locked."""
    values = printed_values(text)
    missing = [key for key in LOGIC_FIGURES if key not in values]
    if missing:
        raise SimulationError(f"{name}: the logic bench printed no {', '.join(missing)}")
    figures = {key: int(values[key]) for key in LOGIC_FIGURES}
    if figures["locked"] == 1:
        if "lock_time_us" not in values:
            raise SimulationError(f"{name}: locked without lock_time_us")
        figures["lock_time_us"] = values["lock_time_us"]
    return figures


def cold_start(folder, parameters, ratio, name):
    """The logic's cold start around its loop model, in a run folder of its own."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches/logic.py"), "--params", str(parameters), "--ratio", str(ratio),
               "--case", "cold"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(run)})
    (run / "cold.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: the logic bench failed: {(result.stdout + result.stderr).strip()[-500:]}")
    return logic_figures(result.stdout, name)


def cold_starts(pool, folder, parameters, label):
    jobs = {ratio: pool.submit(cold_start, folder, parameters, ratio, f"{label}_n{ratio}") for ratio in MODEL_RATIOS}
    return {ratio: job.result() for ratio, job in jobs.items()}


def loop_at(fit, loop_gain, values, band, code, ratio, delays=True):
    """The loop at a divide ratio's lock point in a band, with a pump code, with its delays or without."""
    control = fit.lock_voltage(values, band, ratio)
    if control is None:
        raise SimulationError(f"N = {ratio}: band {band} does not reach {ratio / values['reference_period'] / 1e9:g} GHz "
                              f"inside the window at {values['temperature']:g} C")
    kvco = float(fit.band_gain(values, band, control))
    delay, period = loop_gain.loop_delays(values) if delays else (0.0, 0.0)
    loop = loop_gain.Loop(values["ta_gain"], code * values["pump_unit"], values["filter_r"], values["filter_c1"],
                          values["filter_c2"], kvco, ratio, delay, period)
    return loop, control, kvco


def locked_starts(starts):
    """The cold starts that reached lock without cal_fail."""
    return {ratio: start for ratio, start in starts.items() if start["locked"] == 1 and start["cal_fail"] == 0}


def bandwidths(fit, loop_gain, values, starts):
    """Crossover, -3 dB frequency, peaking and phase margin at each ratio from the band and code that the logic set."""
    figures = {}
    for ratio, start in starts.items():
        if start["cal_fail"] or not start["locked"]:
            raise SimulationError(f"N = {ratio}: the cold start did not lock (cal_fail {start['cal_fail']})")
        loop, control, kvco = loop_at(fit, loop_gain, values, start["band"], start["trim_code"], ratio)
        bare, _, _ = loop_at(fit, loop_gain, values, start["band"], start["trim_code"], ratio, delays=False)
        figures[ratio] = {"crossover": loop.crossover(), "bandwidth": loop.bandwidth(), "peaking": loop.peaking(),
                          "margin": loop.phase_margin(), "control": control, "kvco": kvco,
                          "margin_no_delay": bare.phase_margin(), "peaking_no_delay": bare.peaking(),
                          "bandwidth_no_delay": bare.bandwidth()}
    return figures


def gain_count(fit, values, band):
    """Delta count of the trim: divided cycles over 256 reference cycles at the two taps, divider at 16."""
    counts = [math.floor(256 * float(fit.band_frequency(values, band, values[tap])) / values["divider_min"]
                         * values["reference_period"]) for tap in ("vtrim_lo", "vtrim_hi")]
    return counts[1] - counts[0]


def centring_constant(fit, loop_gain, values, band, ratio=RATIO, target=BANDWIDTH_TARGET):
    """The trim constant K whose code, K N / delta count before rounding, puts the crossover on the target."""
    def error(code):
        loop, _, _ = loop_at(fit, loop_gain, values, band, code, ratio)
        try:
            return math.log(loop.crossover() / target)
        except ValueError:
            # a code whose sampled loop stays above unity up to half the reference frequency crosses over there or
            # later, which bounds the search from above
            top = loop.highest() * (1 - 1e-6)
            if abs(loop.open_loop(top)) > 1:
                return math.log(top / target)
            raise
    code = brentq(error, 1.0, 500.0, xtol=1e-6)
    return code * gain_count(fit, values, band) / ratio, code


def jitter_trims(own, own_start, trims, ends=TEMPERATURE_ENDS, ratio=JITTER_RATIO):
    """Band and code at the ratio of the corner's own trim and of each trim at a temperature end other than its own.
    Every one must have locked, and every other end must have its trim."""
    cases = {"own": own_start}
    for end, label in zip(ends, ("trim_cold", "trim_hot")):
        if end == own:
            continue
        if label not in trims or ratio not in trims[label]:
            raise SimulationError(f"the trim at {end:g} C has no cold start at N = {ratio}")
        cases[label] = trims[label][ratio]
    codes = {}
    for label, start in cases.items():
        if start.get("cal_fail") or not start.get("locked"):
            raise SimulationError(f"the {label} cold start at N = {ratio} did not lock (cal_fail {start.get('cal_fail')})")
        codes[label] = (int(start["band"]), int(start["trim_code"]))
    return codes


def lowest_crossover(crossovers):
    """The case whose crossover is lowest; every crossover must be a positive number."""
    if not crossovers:
        raise ValueError("no trim to compare")
    for label, crossover in crossovers.items():
        if not (isinstance(crossover, (int, float, np.floating)) and np.isfinite(crossover) and crossover > 0):
            raise ValueError(f"the {label} crossover {crossover!r} is not a positive number")
    return min(crossovers, key=crossovers.get)


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def crossed_figures(fit, loop_gain, label, trimmed, measured):
    """Bandwidth with the bands and codes of a trim at one temperature and the parameters of another."""
    crossed = bandwidths(fit, loop_gain, measured, trimmed)
    (_, low), (_, high) = loop_gain.worst({ratio: figure["crossover"] for ratio, figure in crossed.items()})
    _, (_, peak) = loop_gain.worst({ratio: figure["peaking"] for ratio, figure in crossed.items()})
    print_figure(f"bw_trim_{label}_min_mhz", low / 1e6)
    print_figure(f"bw_trim_{label}_max_mhz", high / 1e6)
    print_figure(f"peaking_trim_{label}_db", peak)


def model_bench():
    fit, loop_gain = model_modules()
    folder = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))
    command = "python3 benches/loop.py --model"
    failures = []
    cases = []

    # one pool of two for every ngspice and logic run, in the order of need
    with ThreadPoolExecutor(max_workers=2) as pool:
        own = fit.corner_temperature()
        parameters, extra = fit.Fit(folder / "fit", vdd, corner, own).start(pool).finish(pool)
        parameters_path = folder / "loop.params"
        fit.write_parameters(parameters_path, parameters, command, fit.netlist_line())
        for key, value in extra.items():
            print_figure(f"fit_{key}", value, 6)
        for key in ("ta_gain", "ta_range_late", "ta_range_early", "ta_delay", "divider_delay", "reset_pulse", "tdc_tap",
                    "pump_unit", "pump_boost", "pump_offset", "filter_r",
                    "filter_c1", "filter_c2", "vtrim_lo", "vtrim_mid", "vtrim_hi", "hold_tau", "bias_start"):
            print_figure(f"param_{key}", parameters[key], 6)

        # the jitter run is the longest, so the cold start that it needs goes first
        order = (JITTER_RATIO,) + tuple(ratio for ratio in MODEL_RATIOS if ratio != JITTER_RATIO)
        start_jobs = {ratio: pool.submit(cold_start, folder, parameters_path, ratio, f"cold_n{ratio}")
                      for ratio in order}
        jitter = None
        try:
            import noise
        except ImportError as error:
            noise = None
            failures.append(f"jitter_ps: model/noise.py cannot be imported ({error})")
        if noise is not None:
            start = start_jobs[JITTER_RATIO].result()
            if locked_starts({JITTER_RATIO: start}):
                (folder / "noise").mkdir(exist_ok=True)
                jitter = pool.submit(noise.jitter, folder / "noise", vdd, parameters, start["band"],
                                     start["trim_code"], JITTER_RATIO)
            else:
                print(f"jitter_ps: the cold start at N = {JITTER_RATIO} did not lock, so there is no loop", file=sys.stderr)

        # the temperature ends measure the amplifier's gain and take its range from the corner's run
        ends = {end: fit.Fit(folder / f"fit_{end:g}", vdd, corner, end, fit.temperature_card(end), wide=False).start(pool)
                for end in other_ends(own)}
        acquisition = None
        if corner == "fast":
            offset_path = folder / "loop_offset.params"
            fit.write_parameters(offset_path, parameters | {"pump_offset": extra["pump_offset_boost"]},
                                 command + ", pump_offset from the boost mismatch")
            acquisition = pool.submit(cold_start, folder, offset_path, JITTER_RATIO, "acquisition")
        starts = {ratio: start_jobs[ratio].result() for ratio in MODEL_RATIOS}
        # a ratio whose cold start fails has no loop to judge; it leaves lock_time_us out, so that row fails
        locked = locked_starts(starts)
        print(f"cold_start_failures = {len(starts) - len(locked)}")
        for ratio in sorted(set(starts) - set(locked)):
            start = starts[ratio]
            print(f"band_n{ratio} = {start['band']}")
            print(f"trim_code_n{ratio} = {start['trim_code']}")
            print(f"cal_fail_n{ratio} = {start['cal_fail']}")
            print(f"cold start at N = {ratio} did not lock (cal_fail {start['cal_fail']})", file=sys.stderr)
        if not locked:
            raise SimulationError("no cold start reached lock")

        figures = bandwidths(fit, loop_gain, parameters, locked)
        for ratio in sorted(locked):
            start, figure = starts[ratio], figures[ratio]
            print(f"band_n{ratio} = {start['band']}")
            print(f"trim_code_n{ratio} = {start['trim_code']}")
            print_figure(f"bw_n{ratio}_mhz", figure["crossover"] / 1e6)
            print_figure(f"bw3db_n{ratio}_mhz", figure["bandwidth"] / 1e6)
            print_figure(f"peaking_n{ratio}_db", figure["peaking"])
            print_figure(f"phase_margin_n{ratio}_deg", figure["margin"])
            print_figure(f"phase_margin_no_delay_n{ratio}_deg", figure["margin_no_delay"])
            print_figure(f"peaking_no_delay_n{ratio}_db", figure["peaking_no_delay"])
            print_figure(f"bw3db_no_delay_n{ratio}_mhz", figure["bandwidth_no_delay"] / 1e6)
            print_figure(f"vctrl_n{ratio}", figure["control"])
            print_figure(f"kvco_n{ratio}_mhz_per_v", figure["kvco"] / 1e6)
            print_figure(f"lock_time_n{ratio}_us", start["lock_time_us"])
        (_, low), (_, high) = loop_gain.worst({ratio: figure["crossover"] for ratio, figure in figures.items()})
        (_, low3), (_, high3) = loop_gain.worst({ratio: figure["bandwidth"] for ratio, figure in figures.items()})
        _, (_, peaking) = loop_gain.worst({ratio: figure["peaking"] for ratio, figure in figures.items()})
        print_figure("bw_min_mhz", low / 1e6)
        print_figure("bw_max_mhz", high / 1e6)
        print_figure("bw3db_min_mhz", low3 / 1e6)
        print_figure("bw3db_max_mhz", high3 / 1e6)
        print_figure("peaking_db", peaking)
        if len(locked) == len(starts):
            _, (_, lock_time) = loop_gain.worst({ratio: start["lock_time_us"] for ratio, start in starts.items()})
            print_figure("lock_time_us", lock_time)
        if RATIO in locked:
            constant, code = centring_constant(fit, loop_gain, parameters, starts[RATIO]["band"])
            print_figure("trim_k_centre", constant)
            print_figure("trim_code_centre", code)

        if acquisition is not None:
            try:
                result = acquisition.result()
                print(f"acquisition_fast_ok = {int(result['locked'] == 1 and result['cal_fail'] == 0)}")
                if "lock_time_us" in result:
                    print_figure("acquisition_fast_lock_us", result["lock_time_us"])
            except SimulationError as error:
                cases.append(f"acquisition case: {error}")

        # trimmed at one temperature end, measured at the other; a case that cannot finish is reported
        end_values = {}
        for temperature in TEMPERATURE_ENDS:
            if temperature not in ends:
                values = parameters
            else:
                try:
                    values, _ = ends[temperature].finish(pool, {side: parameters[side]
                                                                for side in ("ta_range_late", "ta_range_early")})
                except (SimulationError, ValueError) as error:
                    cases.append(f"the fit at {temperature:g} C: {error}")
                    continue
            path = folder / f"loop_{temperature:g}.params"
            fit.write_parameters(path, values, command + f", at {temperature:g} C")
            end_values[temperature] = (values, path)
            print_figure(f"ta_gain_{'cold' if temperature < 0 else 'hot'}", values["ta_gain"])
        trims = {}
        if len(end_values) == 2:
            (cold, cold_path), (hot, hot_path) = (end_values[temperature] for temperature in TEMPERATURE_ENDS)
            trim_jobs = {label: {ratio: pool.submit(cold_start, folder, path, ratio, f"{label}_n{ratio}")
                                 for ratio in MODEL_RATIOS}
                         for label, path in (("trim_cold", cold_path), ("trim_hot", hot_path))}
            for label, trim, measured in (("cold_hot", "trim_cold", hot), ("hot_cold", "trim_hot", cold)):
                try:
                    trimmed = {ratio: job.result() for ratio, job in trim_jobs[trim].items()}
                    trims[trim] = trimmed
                    crossed_figures(fit, loop_gain, label, trimmed, measured)
                    print(f"trim_{label}_ok = 1")
                except (SimulationError, ValueError) as error:
                    print(f"trim_{label}_ok = 0")
                    cases.append(f"trim {label}: {error}")

        if jitter is not None:
            try:
                own_result = jitter.result()
                print_figure("jitter_own_trim_ps", own_result["jitter_ps"])
                codes = jitter_trims(own, starts[JITTER_RATIO], trims)
                crossovers = {label: loop_at(fit, loop_gain, parameters, band, code, JITTER_RATIO)[0].crossover()
                              for label, (band, code) in codes.items()}
                for label, crossover in crossovers.items():
                    print_figure(f"jitter_{label}_crossover_mhz", crossover / 1e6)
                label = lowest_crossover(crossovers)
                print(f"jitter_trim = {label}")
                band, code = codes[label]
                result = own_result
                if label != "own":
                    (folder / f"noise_{label}").mkdir(exist_ok=True)
                    result = noise.jitter(folder / f"noise_{label}", vdd, parameters, band, code, JITTER_RATIO)
                print(f"jitter_band = {band}")
                print(f"jitter_code = {code}")
                print_figure("jitter_ps", result["jitter_ps"])
                for name, value in result["contributions_ps"].items():
                    print_figure(f"jitter_{name}_ps", value)
            except (SimulationError, ValueError, OSError) as error:
                failures.append(f"jitter_ps: {error}")

    for case in cases:
        print(f"model case not finished: {case}", file=sys.stderr)
    if failures:
        raise SimulationError("; ".join(failures))


def agreement_fit(folder):
    """The loop model's parameters at this corner, fitted on one ngspice process beside the loop's own runs."""
    fit, _ = model_modules()
    parameters_path = folder / "agreement.params"
    fit.run_fit(folder / "fit", parameters_path, workers=1, command="python3 benches/loop.py")
    return parameters_path


def model_agreement(folder, parameters_path, band, code, errors, stop):
    """The behavioural loop's phase step against the settling run, on parameters fitted at this corner, and the
    model's errors."""
    model_modules()
    import behaviour
    parameters = behaviour.read_params(parameters_path)
    result = behaviour.phase_step(folder / "behaviour", parameters, band, code, RATIO, float(errors[0]), stop)
    model = result["crossing"]
    transistor = behaviour.crossing_time(errors, REFERENCE_PERIOD)
    return {"model_crossing_ns": model * 1e9, "transistor_crossing_ns": transistor * 1e9,
            "settling_error_pct": behaviour.settling_error_pct(model, transistor)}, result["errors"]


# the tail fit takes the cycles inside the lock window for good, at least this many
TAIL_CYCLES = 10


def tail_start(errors, window=100e-12):
    """The first cycle of the tail: after the undershoot, the largest error after the first zero crossing, and
    inside the lock window for good."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be two or more finite values")
    outside = np.flatnonzero(np.abs(errors) > window)
    start = outside[-1] + 1 if outside.size else 0
    crossed = np.flatnonzero(np.sign(errors) == -np.sign(errors[0]))
    if crossed.size:
        first = crossed[0]
        start = max(start, first + int(np.argmax(np.abs(errors[first:]))) + 1)
    return int(start)


def tail_figures(errors, window=100e-12, minimum=TAIL_CYCLES):
    """Final value, time constant and rms residual of an exponential fitted to the errors after the undershoot
    and inside the lock window for good."""
    errors = np.asarray(errors, dtype=float)
    count = errors.size - tail_start(errors, window)
    fitted = measure.exponential_tail(errors, REFERENCE_PERIOD, int(count), minimum=minimum)
    return {"final_fit_ps": fitted["final"] * 1e12, "tail_tau_ns": fitted["tau"] * 1e9,
            "tail_residual_ps": fitted["residual"] * 1e12, "tail_cycles": count}


def print_tail(prefix, errors):
    """The tail figures under a prefix, or the reason on stderr and no figure when the fit is undecided."""
    try:
        figures = tail_figures(errors)
    except ValueError as error:
        print(f"{prefix} tail fit failed: {error}", file=sys.stderr)
        return
    for key, value in figures.items():
        print(f"{prefix}_{key} = {value:.6g}")


# Corners at which halving the settling run's steps moved its lock and agreement figures by less than a tenth of
# their margins (doc/notes/loop.md, section "Step check on the extraction": none so far). Elsewhere locked and
# settling_error_pct are not printed, so their rows fail.
STEP_CHECKED = ()
STEP_GATED = ("locked", "settling_error_pct")


def step_checked(key, corner):
    if key in STEP_GATED and corner not in STEP_CHECKED:
        print(f"{key} not printed: the settling run's step is not shown converged at {corner}", file=sys.stderr)
        return False
    return True


def main():
    parser = argparse.ArgumentParser()
    # The tdc only loads the amplifier's outputs in the loop; its stand-in holds that load and cuts a third to a half of
    # the settling run's time (doc/notes/loop.md). The transistor run keeps every block on transistors.
    parser.add_argument("--standin", default="vco,divider,tdc",
                        help="blocks replaced by stand-ins in the settling run (comma list, or none)")
    parser.add_argument("--settle-cycles", type=int, default=SETTLING_CYCLES, help="reference cycles of the settling run")
    parser.add_argument("--skip-transistor", action="store_true")
    parser.add_argument("--skip-settling", action="store_true")
    parser.add_argument("--step-divisor", type=int, default=1)
    parser.add_argument("--fine-step", type=float, default=None,
                        help="largest step in ps about each edge pair of the settling run, 0 for none")
    parser.add_argument("--nominal", action="store_true",
                        help="a nominal tuning curve in place of the transistor ring's, for stand-in runs only")
    parser.add_argument("--model", action="store_true", help="the model bench: fit, cold starts and loop figures")
    arguments = parser.parse_args()
    if arguments.model:
        model_bench()
        return
    global STEP_DIVISOR, FINE_STEP
    STEP_DIVISOR = arguments.step_divisor
    if arguments.fine_step is not None:
        FINE_STEP = arguments.fine_step * 1e-12 if arguments.fine_step > 0 else None
    standins = () if arguments.standin == "none" else tuple(arguments.standin.split(","))
    settle_cycles = arguments.settle_cycles

    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    osdi = compile_model(folder)

    if arguments.nominal:
        if "vco" not in standins or not arguments.skip_transistor:
            raise SimulationError("a nominal tuning curve serves only a stand-in oscillator without the transistor run")
        fit = {"band": 7, "code": PUMP_CODE, "lock": MIDDLE, "f0": TARGET, "k1": 0.4 * TARGET, "k2": 0.0, "k3": 0.0, "residual": 0.0,
               "kvco": 0.4 * TARGET}
    else:
        fit = fit_tuning(folder, vdd)
    nodes, _ = seed(folder, vdd, fit, fit["lock"], "seed")
    fit["seed"] = nodes
    print(f"seed_ibias = {nodes['ibias']:.4f}")
    print(f"band = {fit['band']}")
    print(f"pump_code = {fit['code']}")
    print(f"vctrl_lock = {fit['lock']:.4f}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.1f}")
    print(f"fit_residual_pct = {fit['residual'] * 100:.3f}")

    # The runs are independent and go two at a time, one ngspice process each. The fit waits for the settling run,
    # which ends first, so that three loop corners hold six threads (doc/notes/ci.md). Without the transistor run
    # the fit still waits, so that a run holds one process.
    agreement = not (arguments.skip_settling or arguments.nominal)
    with ThreadPoolExecutor(max_workers=1 if arguments.skip_transistor else 2) as pool:
        settled = None if arguments.skip_settling else pool.submit(
            settling, folder, vdd, fit, standins, osdi, settle_cycles)
        cycles = None if arguments.skip_transistor else pool.submit(transistor_cycles, folder, vdd, fit, osdi)
        fitted = pool.submit(agreement_fit, folder) if agreement else None
        if settled is not None:
            figures, errors, stop = settled.result()
            np.savetxt(folder / "settling_errors.txt", errors)
            for key, value in figures.items():
                if step_checked(key, corner):
                    print(f"{key if key == 'locked' else 'settling_' + key} = {value:.6g}")
            print_tail("settling", errors)
        if cycles is not None:
            for key, value in cycles.result().items():
                print(f"{key if key in ('count_ok', 'correction_ok', 'power_mw') else 'transistor_' + key} = {value:.6g}")

        # the model's agreement needs the settling run; without it the row has no figure and fails
        if agreement:
            figures, model_errors = model_agreement(folder, fitted.result(), fit["band"], fit["code"], errors, stop)
            np.savetxt(folder / "model_errors.txt", model_errors)
            for key, value in figures.items():
                if step_checked(key, corner):
                    print(f"{key} = {value:.6g}")
            print_tail("model", model_errors)

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
