import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure
from spice import SimulationError, compile_model, cpu_figures, simulate

sys.path.insert(0, str(ROOT / "model"))
import fit

BANDS = 16
NAMES = fit.NAMES
POSITIVE = ("reference_period", "ta_range_late", "ta_range_early", "ta_delay", "divider_delay", "reset_pulse", "tdc_tap", "tdc_taps", "pump_unit", "pump_boost",
            "filter_r", "filter_c1", "filter_c2", "hold_tau", "bias_start", "divider_min") + tuple(f"band_{band}_f0" for band in range(BANDS))
WHOLE = ("tdc_taps", "divider_min")
WINDOW = (0.45, 1.25)
CODES = (0, 127)
DIVIDER_SPAN = 14

VDD = 1.8
# the loop bench's reference: 0.5 ns ramps from 50 ohm into the 1 pf pad, which crosses vdd/2 one rc after mid-ramp
REFERENCE_RAMP = 0.5e-9
PAD_RESISTANCE = 50
PAD_CAPACITANCE = 1e-12
REFERENCE_LAG = REFERENCE_RAMP / 2 + PAD_RESISTANCE * PAD_CAPACITANCE
# the oscillator model starts near phase zero and first rises about three quarters of a divided period in
FIRST_EDGE = 0.75

# detector delays (s), alike for up and down so that each cancels in the pump charge
BRIDGE_DELAY = 1e-12
FLOP_DELAY = 1e-12
GATE_DELAY = 1e-12
RAMP = 1e-12

SETTLING_WINDOW = 100e-12
CROSSING_FRACTION = 0.1
# adc_bridge switches at the first time point past its threshold, so an edge can be a whole step late
MAXIMUM_STEP = 5e-12
PRINT_STEP = 20e-12


def read_params(path):
    """A loop parameter file as the fit writes it, with every value in the span that the model can run."""
    params = fit.read_parameters(path)
    check_params(params)
    return params


def check_params(params):
    for name in POSITIVE:
        if not params[name] > 0:
            raise ValueError(f"{name} must be positive, not {params[name]}")
    for name in WHOLE:
        if params[name] != round(params[name]):
            raise ValueError(f"{name} must be a whole number, not {params[name]}")
    if not params["ta_gain"] >= 1:
        raise ValueError(f"ta_gain {params['ta_gain']} is below unity")


def frequency(params, band, control):
    """The fitted tuning curve of a band, in Hz."""
    offset = control - params["tune_v0"]
    terms = [params[f"band_{band}_{term}"] for term in ("f0", "k1", "k2", "k3")]
    return terms[0] + offset * (terms[1] + offset * (terms[2] + offset * terms[3]))


def lock_voltage(params, band, ratio):
    """The control voltage inside the window, nearest tune_v0, at which the band's curve gives ratio reference cycles."""
    target = ratio / params["reference_period"]
    f0, k1, k2, k3 = (params[f"band_{band}_{term}"] for term in ("f0", "k1", "k2", "k3"))
    roots = np.roots([k3, k2, k1, f0 - target]) if k3 or k2 else np.array([(target - f0) / k1])
    middle = params["tune_v0"]
    inside = [root.real + middle for root in np.atleast_1d(roots)
              if abs(root.imag) <= 1e-9 * max(1.0, abs(root)) and WINDOW[0] <= root.real + middle <= WINDOW[1]]
    if not inside:
        raise ValueError(f"band {band} does not reach {target / 1e9:g} GHz inside {WINDOW[0]} to {WINDOW[1]} V")
    return float(min(inside, key=lambda value: abs(value - middle)))


def check_loop(params, band, code, ratio):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise ValueError(f"band must be a whole number from 0 to {BANDS - 1}, not {band!r}")
    if not (isinstance(code, (int, np.integer)) and CODES[0] <= code <= CODES[1]):
        raise ValueError(f"pump code must be a whole number from {CODES[0]} to {CODES[1]}, not {code!r}")
    lowest = params["divider_min"]
    if not (isinstance(ratio, (int, np.integer)) and lowest <= ratio <= lowest + DIVIDER_SPAN and ratio % 2 == 0):
        raise ValueError(f"divide ratio must be even from {lowest:g} to {lowest + DIVIDER_SPAN:g}, not {ratio!r}")


def reference_source(params, delay):
    period = params["reference_period"]
    high = period / 2 - REFERENCE_RAMP
    return [f"vreference reference_source 0 pulse(0 {VDD:g} {delay:.12g} {REFERENCE_RAMP:g} {REFERENCE_RAMP:g} "
            f"{high:.12g} {period:.12g})",
            f"rreference reference_source ref_in {PAD_RESISTANCE:g}",
            f"cpad ref_in 0 {PAD_CAPACITANCE:g}"]


def detector(params, code):
    """Tri-state detector of two flip-flops with a delayed reset, and the pump that it steers."""
    # The amplifier is folded into the pump. While one flop alone is set, the pump gives ta_gain times the
    # code current for the first range of that side and the code current after it, which is the charge of a
    # difference amplified up to the range and passed at unity slope beyond it. Up is the divided edge late.
    gain = params["ta_gain"]
    # the reset pulse is made up of the and gate and the flop reset
    reset_and = params["reset_pulse"] - FLOP_DELAY - FLOP_DELAY
    current = code * params["pump_unit"]
    # both inputs pass the amplifier's delay at zero input, and the divided one the divider's before it
    divided_delay = params["divider_delay"] + params["ta_delay"]
    return [
        "abridge [ref_in osc_div] [reference_in divided_in] detector_input",
        "aamplifier_ref reference_in reference detector_amplifier",
        "aamplifier_div divided_in divided detector_divider_amplifier",
        "aone one detector_high",
        "azero zero_level detector_low",
        "aup one reference zero_level reset up up_b detector_flop",
        "adn one divided zero_level reset dn dn_b detector_flop",
        "areset [up dn] reset detector_reset",
        "asingle_up [up dn_b] single_up detector_gate",
        "asingle_dn [dn up_b] single_dn detector_gate",
        "adelay_up single_up delayed_up detector_range_late",
        "adelay_dn single_dn delayed_dn detector_range_early",
        "alate_up [single_up delayed_up] late_up detector_gate",
        "alate_dn [single_dn delayed_dn] late_dn detector_gate",
        "aoutput [single_up single_dn late_up late_dn] [pulse_up pulse_dn late_up_level late_dn_level] detector_output",
        f".model detector_input adc_bridge(in_low = {VDD / 2:g} in_high = {VDD / 2:g} "
        f"rise_delay = {BRIDGE_DELAY:g} fall_delay = {BRIDGE_DELAY:g})",
        f".model detector_amplifier d_buffer(rise_delay = {params['ta_delay']:.6g} fall_delay = {params['ta_delay']:.6g})",
        f".model detector_divider_amplifier d_buffer(rise_delay = {divided_delay:.6g} fall_delay = {divided_delay:.6g})",
        ".model detector_high d_pullup(load = 0)",
        ".model detector_low d_pulldown(load = 0)",
        f".model detector_flop d_dff(clk_delay = {FLOP_DELAY:g} set_delay = {FLOP_DELAY:g} "
        f"reset_delay = {FLOP_DELAY:g} rise_delay = {FLOP_DELAY:g} fall_delay = {FLOP_DELAY:g} ic = 0)",
        f".model detector_reset d_and(rise_delay = {reset_and:.6g} fall_delay = {GATE_DELAY:g})",
        f".model detector_gate d_and(rise_delay = {GATE_DELAY:g} fall_delay = {GATE_DELAY:g})",
        f".model detector_range_late d_buffer(rise_delay = {params['ta_range_late']:.6g} "
        f"fall_delay = {params['ta_range_late']:.6g})",
        f".model detector_range_early d_buffer(rise_delay = {params['ta_range_early']:.6g} "
        f"fall_delay = {params['ta_range_early']:.6g})",
        f".model detector_output dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = {RAMP:g} t_fall = {RAMP:g})",
        f"bpump 0 vctrl i = {current:.6g} * ({gain:.6g} * (v(pulse_up) - v(pulse_dn))"
        f" - {gain - 1:.6g} * (v(late_up_level) - v(late_dn_level)))",
        f"ioffset 0 vctrl dc {params['pump_offset']:.6g}",
    ]


def loop_circuit(params, band, code, ratio, control, delay):
    """The model loop: reference, detector and pump, filter and the divided oscillator of one band."""
    check_loop(params, band, code, ratio)
    terms = " ".join(f"{term} = {params[f'band_{band}_{term}']:.12g}" for term in ("f0", "k1", "k2", "k3"))
    lines = reference_source(params, delay) + detector(params, code) + [
        "nfilter vctrl zero 0 filter_model",
        f".model filter_model filter r = {params['filter_r']:.6g} c1 = {params['filter_c1']:.6g} "
        f"c2 = {params['filter_c2']:.6g}",
        "noscillator vctrl osc_div oscillator_model",
        f".model oscillator_model oscillator {terms} v0 = {params['tune_v0']:.6g} ratio = {ratio} "
        f"vhigh = {VDD:g} phase = 0",
        f".ic v(vctrl)={control:.9g} v(zero)={control:.9g}",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(name, circuit, models, stop, step=MAXIMUM_STEP):
    vectors = "v(ref_in) v(osc_div) v(vctrl) v(zero)"
    control = [".control", "set num_threads=1"] + [f"pre_osdi {model}" for model in models] + [
        f"save {vectors}", "set numdgt=12", "option method=trap", f"tran {PRINT_STEP:g} {stop:.9g} 0 {step:.6g}",
        "rusage all", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return f"nunta {name}\n" + circuit + "\n".join(control) + "\n"


def run_loop(folder, name, circuit, stop, step=MAXIMUM_STEP):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = [compile_model(folder, "model/oscillator.va"), compile_model(folder, "model/filter.va")]
    log = simulate(loop_deck(name, circuit, models, stop, step), folder, name)
    return measure.read_wrdata(folder / f"{name}.txt"), log


def settling_time(reference, errors, window=SETTLING_WINDOW):
    """The loop bench's measure: the first reference edge after which every error stays inside the window, or NaN."""
    reference = np.asarray(reference, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if reference.ndim != 1 or reference.size != errors.size or errors.size < 2:
        raise ValueError(f"{reference.size} reference edges for {errors.size} errors")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(errors))):
        raise ValueError("reference edges or errors hold NaN or an infinite value")
    outside = np.flatnonzero(np.abs(errors) > window)
    if outside.size == 0:
        return float(reference[0])
    if outside[-1] == errors.size - 1:
        return math.nan
    return float(reference[outside[-1] + 1])


def crossing_time(errors, period, fraction=CROSSING_FRACTION):
    """Time from the first reference edge until the error, taken with the sign of the first, falls to fraction of it,
    interpolated between reference edges, or NaN."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be two or more finite values")
    if not (period > 0 and 0 < fraction < 1):
        raise ValueError(f"period {period} and fraction {fraction} are out of range")
    if errors[0] == 0:
        raise ValueError("the first error is zero, so there is no step")
    signed = errors * np.sign(errors[0])
    level = fraction * signed[0]
    below = np.flatnonzero(signed <= level)
    if below.size == 0:
        return math.nan
    index = below[0]
    part = (signed[index - 1] - level) / (signed[index - 1] - signed[index])
    return float((index - 1 + part) * period)


def settling_error_pct(model_time, transistor_time):
    model_time = float(model_time)
    transistor_time = float(transistor_time)
    if not (math.isfinite(model_time) and math.isfinite(transistor_time)):
        raise ValueError(f"settling times {model_time} and {transistor_time} must both be finite")
    if model_time <= 0 or transistor_time <= 0:
        raise ValueError(f"settling times {model_time} and {transistor_time} must both be positive")
    return 100 * abs(model_time - transistor_time) / transistor_time


def divided_edges(table, params):
    """The divider's output edges: the oscillator model's divided phase crossings, one divider delay later."""
    return measure.crossings(table["time"], table["v(osc_div)"], VDD / 2) + params["divider_delay"]


def first_divided_edge(folder, params, band, ratio, control, name):
    """The first divided edge of the model loop with the pump off, so that the reference can be placed against it."""
    idle = params | {"pump_offset": 0.0}
    divided_period = ratio / frequency(params, band, control)
    circuit = loop_circuit(idle, band, 0, ratio, control, 2 * divided_period)
    table, _ = run_loop(folder, name, circuit, (FIRST_EDGE + 0.5) * divided_period)
    edges = divided_edges(table, params)
    if edges.size != 1:
        raise SimulationError(f"{name}: {edges.size} divided edges in the first {FIRST_EDGE + 0.5:g} periods, one expected")
    return float(edges[0])


def phase_step(folder, params, band, code, ratio, initial_error, stop, control=None, step=MAXIMUM_STEP,
               name="phase_step"):
    """The model loop from a preset band, pump code and vctrl with the reference initial_error ahead of the
    divided clock, and its per-cycle phase errors and settling figures."""
    if isinstance(params, (str, Path)):
        params = read_params(params)
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"the parameters lack {', '.join(missing)}")
    check_params(params)
    check_loop(params, band, code, ratio)
    if control is None:
        control = lock_voltage(params, band, ratio)
    period = params["reference_period"]
    lead = first_divided_edge(folder, params, band, ratio, control, name + "_edge")
    delay = lead - initial_error - REFERENCE_LAG
    if delay < 0:
        raise ValueError(f"an initial error of {initial_error:g} s does not fit before the first divided edge")
    if not stop > delay + 3 * period:
        raise ValueError(f"stop {stop:g} s holds fewer than three reference cycles")
    circuit = loop_circuit(params, band, code, ratio, control, delay)
    table, log = run_loop(folder, name, circuit, stop, step)
    reference = measure.crossings(table["time"], table["v(ref_in)"], VDD / 2)
    divided = divided_edges(table, params)
    # the last reference edge needs a divided edge on both sides to be judged
    reference = reference[reference < divided[-1]]
    errors = measure.phase_errors(reference, divided)
    return {"reference": reference, "errors": errors, "control": control,
            "settle": settling_time(reference, errors), "crossing": crossing_time(errors, period),
            "initial_error": float(errors[0]), "final_error": float(errors[-1]),
            "undershoot": undershoot(errors)} | cpu_figures(log)


def undershoot(errors):
    """The largest error of the sign opposite to the first, as a signed value, or zero."""
    errors = np.asarray(errors, dtype=float)
    opposite = errors[np.sign(errors) == -np.sign(errors[0])]
    return float(opposite[np.argmax(np.abs(opposite))]) if opposite.size else 0.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="loop parameter file")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--initial-error", type=float, default=1e-9)
    parser.add_argument("--stop", type=float, default=1.5e-6)
    parser.add_argument("--step", type=float, default=MAXIMUM_STEP, help="largest time step (s)")
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--transistor", type=Path, help="the settling errors of a loop bench run, one a line")
    arguments = parser.parse_args()

    params = read_params(arguments.params)
    result = phase_step(arguments.folder, params, arguments.band, arguments.code, arguments.ratio,
                        arguments.initial_error, arguments.stop, step=arguments.step)
    np.savetxt(arguments.folder / "phase_step_errors.txt", result["errors"])
    print(f"model_vctrl_preset = {result['control']:.6g}")
    print(f"model_initial_error_ps = {result['initial_error'] * 1e12:.6g}")
    print(f"model_settle_ns = {result['settle'] * 1e9:.6g}")
    print(f"model_crossing_ns = {result['crossing'] * 1e9:.6g}")
    print(f"model_undershoot_ps = {result['undershoot'] * 1e12:.6g}")
    print(f"model_final_error_ps = {result['final_error'] * 1e12:.6g}")
    print(f"model_cpu_s = {result['cpu_s']:.6g}")
    if arguments.transistor:
        try:
            errors = np.loadtxt(arguments.transistor, ndmin=1)
        except (OSError, ValueError) as error:
            raise ValueError(f"cannot read {arguments.transistor}: {error}") from error
        crossing = crossing_time(errors, params["reference_period"])
        print(f"transistor_initial_error_ps = {errors[0] * 1e12:.6g}")
        print(f"transistor_crossing_ns = {crossing * 1e9:.6g}")
        print(f"transistor_undershoot_ps = {undershoot(errors) * 1e12:.6g}")
        print(f"settling_error_pct = {settling_error_pct(result['crossing'], crossing):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"model phase step failed: {error}", file=sys.stderr)
        sys.exit(1)
