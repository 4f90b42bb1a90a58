import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import integrate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure
from spice import SimulationError, logical_lines, printed_values, setting, simulate

sys.path.insert(0, str(ROOT / "model"))
from fit import band_gain, lock_voltage, read_parameters as read_params
from loop_gain import Loop, loop_delays

BOLTZMANN = 1.380649e-23

# integration band of the specification's jitter row
BAND_LOW = 10e3
BAND_HIGH = 25e6
POINTS = 400

# ring kicks: triangular charge pulses, a few fC against a node swing of some hundred fC
KICK_CHARGE = 4e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 6
KICK_PHASES = 24
CHECK_PHASES = 6
SETTLE = 30e-9
STEPS_PER_CYCLE = 200
SKIP_CYCLES = 1.5
HARMONICS = 8
# a kick of twice the charge must give twice the shift within this share of the largest sensitivity
LINEARITY_LIMIT = 0.15
# ring2's kicks must match ring1's shifted ISF within this share, or three alike nodes cannot stand for the ring
SYMMETRY_LIMIT = 0.15
FROZEN_POINTS = 16

# the divider's input on osc, an estimate of its clock gates, so that the ring runs without the divider's 197 devices
DIVIDER_INPUT = 10e-15
OSC_WIRE = 7.5e-15
SPINE = 100e-15

RING_NODES = ("ring1", "ring2", "ring3")
# devices of the tune path, which modulate every stage at once and are carried as frequency noise
TUNE_GROUPS = {
    "tune_device": ("xtune",),
    "tune_resistor": ("xtune_resistor",),
    "oscillator_floor": ("xfloor", "xfloor_resistor"),
    "sum_mirror": ("xsum", "xsum_copy"),
    "starver_mirror_n": ("xndiode", "xncopy"),
    "starver_mirror_p": ("xpdiode",),
}
TUNE_DEVICES = {device for devices in TUNE_GROUPS.values() for device in devices}

# chain cell delay by corner, the first cut's cells (NUNTA architecture, Time amplifier)
CELL_DELAY = {"tt": 39e-12, "slow": 56e-12, "fast": 29e-12}
# gate edges of each time-noise path, counted from the netlists as estimates:
# receivers and flags of both inputs and the divider's retiming flop, not divided
INPUT_EDGES = 12
# the reference receiver's first gate sees the pad's 0.5 ns edge, so its noise is integrated over the ramp
REFERENCE_RAMP = 0.5e-9
# cells before the switch (reference chain to its kth node, switch buffer) and divided fast cells, not divided
FAST_CHAIN_EDGES = 24
# slow cells after the switch, divided by the gain
SLOW_CHAIN_EDGES = 24
# the detector's flip-flop and reset path on each input, after the amplifier
DETECTOR_EDGES = 4
# the output buffer's three inverters, after the loop
BUFFER_EDGES = 3
NEEDED = ("reference_period", "ta_gain", "pump_unit", "filter_r", "filter_c1", "filter_c2", "tune_v0", "reset_pulse",
          "ta_delay", "divider_delay")


# band, pump code, lock vctrl and Kvco of the loop bench at each corner (schematic, signoff sim of the loop bench)
LOOP_BENCH = {"tt": (9, 36, 0.863, 641e6), "slow": (13, 41, 0.821, 565e6), "fast": (4, 33, 0.864, 696e6)}
# amplifier delay at zero input (drawn bench, extracted), divider delay (divider bench) and reset pulse (pfd bench)
BLOCK_DELAYS = {"tt": (5.37e-9, 508e-12, 421.5e-12), "slow": (7.23e-9, 680e-12, 538e-12),
                "fast": (4.10e-9, 395e-12, 294e-12)}


def nominal_params(corner="tt"):
    """Loop bench figures and the design values of analog/filter.spice, for standalone runs; the curve is taken as straight."""
    if corner not in LOOP_BENCH:
        raise ValueError(f"no loop bench figures for corner {corner}")
    band, code, lock, kvco = LOOP_BENCH[corner]
    v0 = 0.85
    ta_delay, divider_delay, reset = BLOCK_DELAYS[corner]
    params = {"corner": corner, "reference_period": 20e-9, "ta_gain": 6.0, "pump_unit": 0.1e-6,
              "filter_r": 18e3, "filter_c1": 33e-12, "filter_c2": 1e-12, "tune_v0": v0, "ta_delay": ta_delay,
              "divider_delay": divider_delay, "reset_pulse": reset}
    params |= {f"band_{band}_f0": 1e9 - kvco * (lock - v0), f"band_{band}_k1": kvco,
               f"band_{band}_k2": 0.0, f"band_{band}_k3": 0.0}
    return params, band, code


def number(params, name, positive=True):
    if name not in params:
        raise ValueError(f"the loop parameters lack {name}")
    try:
        value = float(params[name])
    except (TypeError, ValueError) as error:
        raise ValueError(f"loop parameter {name} is not a number: {params[name]!r}") from error
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"loop parameter {name} is {value}")
    return value


def band_fit(params, band):
    f0, k1 = number(params, f"band_{band}_f0"), number(params, f"band_{band}_k1")
    return f0, k1, number(params, f"band_{band}_k2", positive=False), number(params, f"band_{band}_k3", positive=False)


def lock_point(params, band, ratio):
    """Control voltage and Kvco where the band's fit gives N times the reference, as the model finds them."""
    band_fit(params, band)
    number(params, "tune_v0")
    vtune = lock_voltage(params, band, ratio)
    if vtune is None:
        raise ValueError(f"band {band} does not reach {ratio} times the reference between 0.45 and 1.25 V")
    kvco = float(band_gain(params, band, vtune))
    if kvco <= 0:
        raise ValueError(f"band {band} has a falling tuning curve at {vtune:.3f} V")
    return float(vtune), kvco


# loop

def loop(params, code, ratio, kvco):
    r, c1, c2 = (number(params, name) for name in ("filter_r", "filter_c1", "filter_c2"))
    delay, period = loop_delays(params)
    return Loop(number(params, "ta_gain"), code * number(params, "pump_unit"), r, c1, c2, kvco, ratio, delay, period)


def loop_gain(frequency, params, code, ratio, kvco):
    """Open loop G = A Icp Z Kvco / (N s) exp(-s (delay + T/2)) of the model, Z = 1/(s C2) parallel to R + 1/(s C1)."""
    return loop(params, code, ratio, kvco).open_loop(frequency)


def vco_shaping(open_loop):
    """Closed-loop high-pass from the oscillator's phase to the output."""
    return np.abs(1 / (1 + open_loop)) ** 2


def reference_shaping(open_loop):
    """Closed-loop low-pass from input-referred time to output time."""
    return np.abs(open_loop / (1 + open_loop)) ** 2


def rms_jitter(frequency, phase_noise_dbc, carrier):
    """Rms jitter in seconds of a single-sideband phase noise in dBc/Hz over its frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    phase_noise_dbc = np.asarray(phase_noise_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != phase_noise_dbc.shape:
        raise ValueError("frequency and phase noise must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_noise_dbc))):
        raise ValueError("frequency or phase noise holds NaN or an infinite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if not carrier > 0:
        raise ValueError(f"carrier {carrier} is not positive")
    variance = 2 * integrate.trapezoid(10 ** (phase_noise_dbc / 10), frequency)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def dbc(single_sideband):
    return 10 * np.log10(np.maximum(single_sideband, 1e-300))


# kicks

def phase_shifts(edges, kicks, skip, width=KICK_WIDTH):
    """Edge-time step caused by each kick, from straight lines through the edges of the segments on either side.

    Edges from half a kick width before a kick to skip seconds after it are left out while the ring's amplitude
    recovers. Each segment has its own period, so a slow drift of the bias does not read as a step."""
    edges = np.sort(np.asarray(edges, dtype=float))
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise ValueError("edges and kick times must be one-dimensional, with one kick or more")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise ValueError("edges or kick times hold NaN or an infinite value")
    if np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    count = np.arange(edges.size, dtype=float)
    segment = np.searchsorted(kicks, edges + width / 2)
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick - width / 2) & (edges <= kick + skip))
    lines, residual = [], 0.0
    for index in range(kicks.size + 1):
        chosen = keep & (segment == index)
        if np.count_nonzero(chosen) < 3:
            raise ValueError(f"segment {index} around the kicks has fewer than three usable edges")
        slope, offset = np.polyfit(count[chosen], edges[chosen], 1)
        residual = max(residual, float(np.max(np.abs(edges[chosen] - (offset + slope * count[chosen])))))
        lines.append((offset, slope))
    shifts = []
    for index, kick in enumerate(kicks):
        offset, slope = lines[index]
        position = (kick - offset) / slope
        after = lines[index + 1]
        shifts.append(after[0] + after[1] * position - kick)
    period = float(np.median([slope for _, slope in lines]))
    return np.array(shifts), period, residual


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients (dc, cos 1, sin 1, ...) of a periodic function sampled at phases in radians."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise ValueError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(np.atleast_1d(np.asarray(phases, dtype=float)), harmonics) @ coefficients


# circuits

def subcircuit(text, name):
    """Body lines and ports of one subcircuit in a netlist."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.split() and inner.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(inner)
    raise SimulationError(f"the netlist has no subcircuit {name}")


def flat_oscillator(netlist):
    """The oscillator's devices at the top level, so that its ring and bias nets can be driven and kicked."""
    ports, body = subcircuit(netlist, "vco")
    if ports[:3] != ["vdd", "vss", "vtune"] or ports[-1] != "osc":
        raise SimulationError(f"unexpected vco ports {ports}")
    lines = []
    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        lines.append(" ".join("0" if word == "vss" else word for word in words))
    for node in RING_NODES + ("nbias", "pbias"):
        if not any(node in line.split() for line in lines):
            raise SimulationError(f"the oscillator has no net {node}")
    return lines


def device_line(lines, name):
    for line in lines:
        if line.split()[0].lower() == name:
            return line.split()
    raise SimulationError(f"the oscillator has no device {name}")


def ring_circuit(vdd, netlist, band, vtune):
    lines = ["vdd vdd 0 {vdd}", f"vtune vtune 0 dc {vtune:.6g} ac 1"]
    for bit in range(4):
        lines.append(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}")
    lines += flat_oscillator(netlist)
    lines += ["xoutbuf vdd 0 osc clk_out outbuf", f"cosc osc 0 {OSC_WIRE + DIVIDER_INPUT:g}", f"cspine clk_out 0 {SPINE:g}"]
    return lines


def header_deck(title, lines, control):
    text = [title, f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]
    return "\n".join(text + lines + [".control", "set num_threads=1", control, ".endc", ".end"]) + "\n"


def free_run(folder, vdd, netlist, band, vtune, stop, step, kicks=(), name="ring"):
    lines = ring_circuit(vdd, netlist, band, vtune)
    lines.append(f".ic v(ring1)=0 v(ring2)={vdd:g}")
    for index, (node, when, charge) in enumerate(kicks):
        peak = 2 * charge / KICK_WIDTH
        half = KICK_WIDTH / 2
        lines.append(f"ikick{index} 0 {node} pwl(0 0 {when - half:.12g} 0 {when:.12g} {peak:.6g} {when + half:.12g} 0)")
    saved = "v(ring1) v(ring2) v(ring3)"
    control = (f"save {saved}\noption method=trap\noption klu\noption reltol=1e-4\n"
               f"tran {step:.6g} {stop:.9g} 0 {step:.6g}\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
               f"wrdata {name}.txt {saved}")
    log = simulate(header_deck(f"nunta noise {name}", lines, control), folder, name)
    return measure.read_wrdata(folder / f"{name}.txt"), log


def rising(table, node, vdd):
    return measure.crossings(table["time"], table[f"v({node})"], vdd / 2)


# raw noise files

def read_raw(path):
    """Vectors of an ascii ngspice raw file by name."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise SimulationError(f"{path} has no values")
    variables = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1], re.MULTILINE)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not variables or not points:
        raise SimulationError(f"{path} has no variable list")
    numbers = []
    for line in body.split("\n"):
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    count = int(points.group(1))
    if len(numbers) != count * len(variables):
        raise SimulationError(f"{path} holds {len(numbers)} values for {count} points of {len(variables)} vectors")
    table = np.array(numbers).reshape(count, len(variables))
    return {name: table[:, column] for column, name in enumerate(variables)}


NOISE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def device_noise(raw):
    """Per top-level instance, its total and flicker output noise power densities (output units squared per Hz)."""
    totals, flicker = {}, {}
    for name, values in raw.items():
        match = re.fullmatch(r"onoise[._]([mr])\.([^.]+)\.(.+)", name)
        if not match:
            continue
        kind, device, rest = match.groups()
        power = values ** 2
        last = rest.split(".")[-1]
        if kind == "m":
            if last == "1overf":
                flicker[device] = flicker.get(device, 0) + power
            elif last not in NOISE_PARTS:
                totals[device] = totals.get(device, 0) + power
        elif last.endswith("_1overf"):
            flicker[device] = flicker.get(device, 0) + power
        elif not last.endswith("_thermal"):
            totals[device] = totals.get(device, 0) + power
    if not totals:
        raise SimulationError("the noise analysis lists no device")
    return totals, flicker


def noise_runs(folder, name, lines, runs, start=1e3, stop=4e9, nodeset=False):
    """One deck, one noise analysis per run of (alter lines, output, input), each written to its raw file."""
    if nodeset:
        # The noise analysis's own operating point fails on the bias block where a plain op converges, so the
        # noise deck is seeded with every node voltage of that op.
        log = simulate(header_deck(f"nunta noise {name} op", lines, "option sparse\nop\nprint all"), folder, name + "_op")
        lines = lines + [f".nodeset v({node})={value:.9g}" for node, value in printed_values(log).items()
                         if re.fullmatch(r"[a-z_][a-z_0-9.]*", node) and ".x0." not in node and not node.endswith(".rb")]
    control = ["option sparse", "set filetype=ascii", "op", "print all"]
    for index, (alters, output, source) in enumerate(runs):
        control += alters
        control += [f"noise {output} {source} dec 4 {start:g} {stop:g} 1", f"setplot noise{2 * index + 1}",
                    f"write {name}_{index}.raw"]
    # KLU breaks .noise, so these decks use the sparse solver
    log = simulate(header_deck(f"nunta noise {name}", lines, "\n".join(control)), folder, name)
    return [read_raw(folder / f"{name}_{index}.raw") for index in range(len(runs))], log


# oscillator

def ring_sensitivity(folder, vdd, netlist, band, vtune):
    """ISF of ring1 in rad per coulomb from kicks in one transient, and the free-running cycle."""
    guess = 1e-9
    step = guess / STEPS_PER_CYCLE
    free, free_log = free_run(folder, vdd, netlist, band, vtune, SETTLE + 4 * guess, step, name="ring_free")
    edges = rising(free, "ring1", vdd)
    edges = edges[edges > SETTLE - 3 * guess]
    if edges.size < 4:
        raise SimulationError(f"the free ring gave {edges.size} edges after settling")
    period = float(np.mean(np.diff(edges)))
    step = period / STEPS_PER_CYCLE
    last = edges[-1]

    kicks = [("ring1", j / KICK_PHASES, KICK_CHARGE) for j in range(KICK_PHASES)]
    kicks += [("ring1", j / CHECK_PHASES, 2 * KICK_CHARGE) for j in range(CHECK_PHASES)]
    kicks += [("ring2", j / CHECK_PHASES, KICK_CHARGE) for j in range(CHECK_PHASES)]
    timed = [(node, last + period * (2 + index * KICK_SPACING + fraction), charge)
             for index, (node, fraction, charge) in enumerate(kicks)]
    stop = timed[-1][1] + KICK_SPACING * period
    table, log = free_run(folder, vdd, netlist, band, vtune, stop, step, timed, name="ring_kicks")
    kick_edges = rising(table, "ring1", vdd)
    kick_edges = kick_edges[kick_edges > last - 2 * period]
    times = np.array([when for _, when, _ in timed])
    shifts, fitted, residual = phase_shifts(kick_edges, times, SKIP_CYCLES * period)
    sensitivity = -2 * np.pi * shifts / fitted / np.array([charge for _, _, charge in timed])
    before = np.searchsorted(kick_edges, times) - 1
    phases = 2 * np.pi * ((times - kick_edges[before]) / fitted % 1)

    nodes = np.array([node for node, _, _ in timed])
    charges = np.array([charge for _, _, charge in timed])
    base = (nodes == "ring1") & (charges == KICK_CHARGE)
    coefficients = fourier_fit(phases[base], sensitivity[base])
    largest = float(np.max(np.abs(fourier_value(coefficients, np.linspace(0, 2 * np.pi, 361)))))
    double = (nodes == "ring1") & (charges == 2 * KICK_CHARGE)
    linearity = float(np.max(np.abs(sensitivity[double] - fourier_value(coefficients, phases[double])))) / largest
    if linearity > LINEARITY_LIMIT:
        raise SimulationError(f"kicks of {KICK_CHARGE * 2e15:g} fC depart from those of {KICK_CHARGE * 1e15:g} fC "
                              f"by {linearity:.0%} of the largest sensitivity; the kicks are not linear")
    # ring2 lags ring1 by a fixed share of the cycle, so its ISF is ring1's shifted by that share
    second = rising(free, "ring2", vdd)
    lag = float(((second[second > edges[-2]][0] - edges[-2]) / period) % 1)
    other = nodes == "ring2"
    symmetry = float(np.max(np.abs(sensitivity[other]
                                   - fourier_value(coefficients, phases[other] - 2 * np.pi * lag)))) / largest
    if symmetry > SYMMETRY_LIMIT:
        raise SimulationError(f"ring2's kicks depart from ring1's shifted ISF by {symmetry:.0%} of the largest "
                              "sensitivity; the stages are not alike")
    samples = fourier_value(coefficients, np.linspace(0, 2 * np.pi, 720, endpoint=False))
    return {"period": fitted, "coefficients": coefficients, "rms": float(np.sqrt(np.mean(samples ** 2))),
            "dc": float(coefficients[0]), "largest": largest, "linearity": linearity, "symmetry": symmetry,
            "lag": lag, "fit_residual_ps": residual * 1e12, "free": free, "edges": edges,
            "cpu_s": cpu_seconds(free_log) + cpu_seconds(log), "kicks": len(timed)}


def cpu_seconds(log):
    match = re.search(r"child cpu seconds = ([0-9.]+)", log)
    return float(match.group(1)) if match else float("nan")


def frozen_points(sensitivity, vdd):
    """Ring node voltages at evenly spaced points of the last free cycle, and their ISF phases."""
    free, edges = sensitivity["free"], sensitivity["edges"]
    start, period = edges[-2], sensitivity["period"]
    phases = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    times = start + phases * period
    voltages = np.column_stack([np.interp(times, free["time"], free[f"v({node})"]) for node in RING_NODES])
    return 2 * np.pi * phases, voltages


def oscillator_noise(folder, vdd, netlist, band, vtune, sensitivity):
    """Node current noise of ring1 at frozen points of the cycle, and the tune path referred to vtune."""
    phases, voltages = frozen_points(sensitivity, vdd)
    lines = ring_circuit(vdd, netlist, band, vtune)
    flat = flat_oscillator(netlist)
    lines += [f"vpin1 pin1 0 dc {voltages[0, 0]:.6g}", "vsense1 pin1 ring1 0", "hsense1 sense1 0 vsense1 1",
              f"vpin2 ring2 0 dc {voltages[0, 1]:.6g}", f"vpin3 ring3 0 dc {voltages[0, 2]:.6g}"]
    # replica starvers with held drains give the starved current's noise without the ring's switching
    starve_n = device_line(flat, "xnstarve1")
    starve_p = device_line(flat, "xpstarve1")
    lines += ["xreplica_n replica_n " + " ".join(starve_n[2:]), "vreplica_n hold_n replica_n 0",
              f"vhold_n hold_n 0 {0.3:g}", "hreplica_n sense_n 0 vreplica_n 1",
              "xreplica_p replica_p " + " ".join(starve_p[2:]), "vreplica_p replica_p hold_p 0",
              f"vhold_p hold_p 0 {vdd - 0.3:g}", "hreplica_p sense_p 0 vreplica_p 1"]
    runs = [([], "v(sense_n)", "vtune"), ([], "v(sense_p)", "vtune")]
    for index in range(FROZEN_POINTS):
        alters = [f"alter vpin{node + 1} dc={voltages[index, node]:.6g}" for node in range(3)]
        runs.append((alters, "v(sense1)", "vtune"))
    raws, log = noise_runs(folder, "oscillator_noise", lines, runs)
    return phases, raws[:2], raws[2:], log


def tune_noise(raws, frequency):
    """Tune-path noise referred to vtune (V^2/Hz) by group, the n and p replica currents weighted equally."""
    referred = {}
    for raw in raws:
        gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
        totals, _ = device_noise(raw)
        for device in TUNE_DEVICES:
            if device not in totals:
                raise SimulationError(f"the tune noise run has no device {device}")
            amplitude = np.sqrt(totals[device]) / gain
            referred[device] = referred.get(device, 0) + amplitude / 2
    groups = {}
    for group, devices in TUNE_GROUPS.items():
        density = sum(referred[device] ** 2 for device in devices)
        groups[group] = loglog(frequency, raws[0]["frequency"], density)
    return groups


def loglog(frequency, grid, values):
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(values, 1e-300))))


def ring_phase_noise(frequency, phases, raws, sensitivity, carrier):
    """Single-sideband phase noise of the ring's own devices from Hajimiri's model, with the noise of each
    device following the cycle: white noise near the harmonics through the rms of h*alpha, flicker through its mean."""
    coefficients = sensitivity["coefficients"]
    weight = fourier_value(coefficients, phases)
    white, flicker = {}, {}
    for raw in raws:
        totals, flickers = device_noise(raw)
        grid = raw["frequency"]
        for device, power in totals.items():
            if device in TUNE_DEVICES or device.startswith("xreplica"):
                continue
            white.setdefault(device, []).append(loglog(np.array([carrier]), grid, power)[0])
            flicker.setdefault(device, []).append(loglog(frequency, grid, flickers.get(device, np.zeros_like(grid)) + 1e-300))
    white_sum = sum(np.mean(weight ** 2 * np.array(values)) for values in white.values())
    flicker_sum = sum(np.mean(weight[:, None] * np.sqrt(np.array(values)), axis=0) ** 2 for values in flicker.values())
    # three nodes alike, each with its own devices, so three times ring1's share
    single = 3 * (white_sum + flicker_sum) / (8 * np.pi ** 2 * frequency ** 2)
    ranked = sorted(white, key=lambda device: -np.mean(weight ** 2 * np.array(white[device])))
    return single, ranked[:3], 3 * white_sum, 3 * flicker_sum


# loop sources

def pump_noise(folder, vdd, code, vtune):
    """Pump output current noise into vctrl at the lock voltage, both branches on, with the bias block."""
    lines = [f"vdd vdd 0 dc {vdd:g} ac 1", f"venable enable 0 {vdd:g}",
             "xbias vdd 0 enable ibias vtrim_lo vtrim_mid vtrim_hi bias",
             "xpump vdd 0 up upb dn dnb ibias " + " ".join(f"code{bit}" for bit in range(7))
             + " boost hold vtrim_mid vctrl pump"]
    for name, level in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0), ("boost", 0), ("hold", 0)):
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    for bit in range(7):
        lines.append(f"vcode{bit} code{bit} 0 {vdd * ((code >> bit) & 1):g}")
    lines += [f"vpin pin 0 dc {vtune:.6g}", "vsense pin vctrl 0", "hsense sense 0 vsense 1"]
    raws, log = noise_runs(folder, "pump_noise", lines, [([], "v(sense)", "vdd")], nodeset=True)
    values = printed_values(log)
    if not 0.4 < values.get("ibias", 0) < 0.8:
        raise SimulationError(f"pump noise run: ibias {values.get('ibias')} V, the bias is not running")
    return raws[0], values.get("vsense#branch", float("nan")), log


def cell_circuit(netlist, vdd, slow):
    try:
        subcircuit(netlist, "ta_cell")
        text = []
    except SimulationError:
        # the amplifier is not in this bench's cells, so its cell is read from its schematic
        ports, body = subcircuit((ROOT / "analog/ta.spice").read_text(), "ta_cell")
        text = [".subckt ta_cell " + " ".join(ports)] + [line.split("$")[0] for line in body] + [".ends"]
    level = vdd if slow else 0
    return text + ["vdd vdd 0 {vdd}", f"vin in 0 dc {vdd:g} ac 1", f"vslow slow 0 {level:g}", f"vslow_b slow_b 0 {vdd - level:g}",
                   "xcell vdd 0 in out slow slow_b ta_cell",
                   f"vpin pin 0 {vdd / 2:g}", "vsense pin out 0", "hsense sense 0 vsense 1"]


def cell_noise(folder, vdd, netlist):
    """Drain current noise and current of a chain cell pulling its output down through mid-supply, fast and slow."""
    results = {}
    for mode, slow in (("fast", False), ("slow", True)):
        raws, log = noise_runs(folder, f"cell_{mode}", cell_circuit(netlist, vdd, slow), [([], "v(sense)", "vin")])
        totals, flickers = device_noise(raws[0])
        current = abs(printed_values(log).get("vsense#branch", float("nan")))
        if not current > 0:
            raise SimulationError(f"cell noise run ({mode}): no current through the output")
        grid = raws[0]["frequency"]
        flicker = sum(flickers.values())
        white = sum(totals.values()) - flicker
        results[mode] = {"grid": grid, "white": float(loglog(np.array([1e6]), grid, white)[0]),
                         "flicker": flicker, "current": current}
    return results


def edge_time_noise(cell, delay, rate, frequency):
    """Time-noise density (s^2/Hz) of one edge: white current noise integrated over the edge and sampled at the
    rate, plus flicker as a slow change of the drive current."""
    white = cell["white"] * delay / (cell["current"] ** 2 * rate)
    flicker = (delay / cell["current"]) ** 2 * loglog(frequency, cell["grid"], cell["flicker"])
    return white + flicker


# budget

def jitter(folder, vdd, params, band, code, ratio=20):
    """Random jitter estimate at the ratio's output frequency, its sources and their phase noise."""
    started = time.process_time()
    folder = Path(folder)
    for name in NEEDED:
        number(params, name)
    band, code, ratio = int(band), int(code), int(ratio)
    if not 0 <= band <= 15 or not 1 <= code <= 127 or ratio <= 0:
        raise ValueError(f"band {band}, code {code} or ratio {ratio} out of range")
    period_ref = number(params, "reference_period")
    rate = 1 / period_ref
    carrier = ratio * rate
    vtune, kvco = lock_point(params, band, ratio)
    gain = number(params, "ta_gain")
    current = code * number(params, "pump_unit")
    temperature = float(params.get("temperature", setting_or("SIGNOFF_TEMP", 27)))
    corner = str(params.get("corner", setting_or("SIGNOFF_CORNER", "tt")))
    netlist = Path(setting("SIGNOFF_NETLIST")).read_text()

    frequency = np.geomspace(BAND_LOW, BAND_HIGH, POINTS)
    open_loop = loop_gain(frequency, params, code, ratio, kvco)
    high_pass, low_pass = vco_shaping(open_loop), reference_shaping(open_loop)

    sensitivity = ring_sensitivity(folder, vdd, netlist, band, vtune)
    phases, tune_raws, ring_raws, _ = oscillator_noise(folder, vdd, netlist, band, vtune, sensitivity)
    ring, loudest, ring_white, ring_flicker = ring_phase_noise(frequency, phases, ring_raws, sensitivity,
                                                              1 / sensitivity["period"])
    # simulated: ring from kicks and frozen points, tune path from replicas through the fitted Kvco
    sources = {"ring": ring * high_pass}
    for group, density in tune_noise(tune_raws, frequency).items():
        sources[group] = kvco ** 2 * density / frequency ** 2 / 2 * high_pass

    # input-referred time noise, s^2/Hz, through the low-pass, then to phase at the carrier
    to_phase = (2 * np.pi * carrier) ** 2 / 2
    pump_raw, pump_current, _ = pump_noise(folder, vdd, code, vtune)
    # Estimate: the pump's noise reaches vctrl only while both branches are on. Gated white noise keeps the duty
    # share of its density and flicker its square, so the duty share is the larger of the two.
    duty = number(params, "reset_pulse") / period_ref
    pump_density = duty * loglog(frequency, pump_raw["frequency"], pump_raw["onoise_spectrum"] ** 2)
    sources["pump"] = pump_density * (period_ref / (gain * current)) ** 2 * low_pass * to_phase

    # estimate: gate edges from one simulated chain cell, with counted edges and the architecture's cell delays
    cells = cell_noise(folder, vdd, netlist)
    delay = CELL_DELAY.get(corner, CELL_DELAY["slow"])
    fast = edge_time_noise(cells["fast"], delay, rate, frequency)
    slow = edge_time_noise(cells["slow"], gain * delay, rate, frequency)
    receiver = edge_time_noise(cells["fast"], REFERENCE_RAMP, rate, frequency)
    sources["reference_input"] = (receiver + (INPUT_EDGES - 1) * fast) * low_pass * to_phase
    sources["amplifier_chains"] = (FAST_CHAIN_EDGES * fast + SLOW_CHAIN_EDGES * slow / gain ** 2) * low_pass * to_phase
    sources["detector"] = DETECTOR_EDGES * fast / gain ** 2 * low_pass * to_phase
    sources["output_buffer"] = BUFFER_EDGES * edge_time_noise(cells["fast"], delay, carrier, frequency) * to_phase

    # 4kTR alone, because no dc current flows in the resistor to raise flicker
    r, c1, c2 = (number(params, name) for name in ("filter_r", "filter_c1", "filter_c2"))
    s = 2j * np.pi * frequency
    resistor = 4 * BOLTZMANN * (temperature + 273.15) * r * np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2
    sources["filter_resistor"] = kvco ** 2 * resistor / frequency ** 2 / 2 * high_pass

    contributions = {name: rms_jitter(frequency, dbc(values), carrier) * 1e12 for name, values in sources.items()}
    total = sum(sources.values())
    figures = {"jitter_ps": rms_jitter(frequency, dbc(total), carrier) * 1e12, "contributions_ps": contributions,
               "frequency": frequency, "phase_noise_dbc": {name: dbc(values) for name, values in sources.items()},
               "total_dbc": dbc(total), "vtune": vtune, "kvco": kvco, "carrier": carrier,
               "ring_frequency": 1 / sensitivity["period"], "isf_rms_rad_per_fc": sensitivity["rms"] * 1e-15,
               "isf_dc_rad_per_fc": sensitivity["dc"] * 1e-15, "kick_linearity": sensitivity["linearity"],
               "kick_symmetry": sensitivity["symmetry"], "kicks": sensitivity["kicks"],
               "kick_fit_residual_ps": sensitivity["fit_residual_ps"], "ring_loudest": loudest,
               "pump_current": pump_current, "bandwidth_mhz": loop(params, code, ratio, kvco).crossover() / 1e6,
               "ring_l1mhz_dbc": float(dbc(np.interp(1e6, frequency, ring))),
               "ring_white_l1mhz_dbc": float(dbc(ring_white / (8 * np.pi ** 2 * 1e12))),
               "tune_l1mhz_dbc": float(dbc(np.interp(1e6, frequency, sum(sources[group] / high_pass for group in TUNE_GROUPS)))),
               "cpu_s": time.process_time() - started + sensitivity["cpu_s"]}
    plot(figures, folder / "phase_noise.png",
         f"NUNTA phase noise at {carrier / 1e9:g} GHz, {corner}, estimate (model/noise.py)")
    return figures


def setting_or(name, default):
    return os.environ.get(name) or default


def plot(figures, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=80)
    frequency = figures["frequency"]
    order = sorted(figures["phase_noise_dbc"], key=lambda name: -figures["contributions_ps"][name])
    for index, name in enumerate(order):
        axes.semilogx(frequency, figures["phase_noise_dbc"][name], linestyle=("-", "--")[index // 10],
                      label=f"{name.replace('_', ' ')} {figures['contributions_ps'][name]:.2f} ps")
    axes.semilogx(frequency, figures["total_dbc"], "k", linewidth=2, label=f"total {figures['jitter_ps']:.2f} ps")
    axes.set_ylim(max(axes.get_ylim()[0], -180), axes.get_ylim()[1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    global STEPS_PER_CYCLE
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="loop parameter file; tt figures of the loop bench without one")
    parser.add_argument("--band", type=int)
    parser.add_argument("--code", type=int)
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--scan", action="store_true", help="scan the corner's ring for its band and curve first")
    parser.add_argument("--plot", help="also write the plot here")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps a cycle in the kick run")
    arguments = parser.parse_args()
    STEPS_PER_CYCLE = arguments.steps
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting_or("SIGNOFF_CORNER", "tt")
    params, band, code = nominal_params(corner)
    if arguments.params:
        params = read_params(arguments.params)
    elif arguments.scan:
        import loop
        fit = loop.fit_tuning(folder, vdd)
        band, code = fit["band"], fit["code"]
        params = params | {"tune_v0": loop.MIDDLE}
        params |= {f"band_{band}_{term}": fit[term] for term in ("f0", "k1", "k2", "k3")}
        print(f"scan_band = {band}")
        print(f"scan_code = {code}")
    band = band if arguments.band is None else arguments.band
    code = code if arguments.code is None else arguments.code
    params.setdefault("temperature", float(setting_or("SIGNOFF_TEMP", 27)))
    figures = jitter(folder, vdd, params, band, code, arguments.ratio)
    for key in ("jitter_ps", "vtune", "kvco", "ring_frequency", "bandwidth_mhz", "isf_rms_rad_per_fc",
                "isf_dc_rad_per_fc", "kick_linearity", "kick_symmetry", "kick_fit_residual_ps", "pump_current",
                "ring_l1mhz_dbc", "ring_white_l1mhz_dbc", "tune_l1mhz_dbc", "cpu_s"):
        print(f"{key} = {figures[key]:.6g}")
    for name, value in sorted(figures["contributions_ps"].items(), key=lambda item: -item[1]):
        print(f"jitter_{name}_ps = {value:.6g}")
    print("ring_loudest_devices: " + " ".join(figures["ring_loudest"]))
    np.savetxt(folder / "phase_noise.txt",
               np.column_stack([figures["frequency"], figures["total_dbc"]] + list(figures["phase_noise_dbc"].values())),
               header="frequency total " + " ".join(figures["phase_noise_dbc"]))
    if arguments.plot:
        plot(figures, arguments.plot, f"NUNTA phase noise at {figures['carrier'] / 1e9:g} GHz, {corner}, estimate "
             "(model/noise.py)\ngenerated by make noise-plot")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
