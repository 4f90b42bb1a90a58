import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES_FOLDER = ROOT / "tests" / "cases"
DEFAULT_PARAMETERS = ROOT / "model" / "params" / "tt.params"

# name, parameter file (None takes the run's file)
CASES = [
    ("cold16", None),
    ("cold20", None),
    ("cold24", None),
    ("rewrite", None),
    ("boundary", CASES_FOLDER / "logic_params_boundary.txt"),
    ("unreachable", CASES_FOLDER / "logic_params_unreachable.txt"),
    ("stopped", None),
    ("bad_writes", None),
    ("overrides", None),
]

# a safety net only, the cases end on their own cycle limits
CASE_TIMEOUT = 900

CASE_LINE = re.compile(r"^case (\w+) (PASS|FAIL) errors=(\d+) cycles=(\d+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


class BenchError(Exception):
    pass


def build_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")


def sources(folder):
    return sorted(str(path) for path in (ROOT / folder).glob("*.sv"))


def compile_benches(folder):
    rtl = sources("rtl")
    if not rtl:
        raise BenchError("no RTL in rtl/")
    targets = {
        "logic_tb": [str(ROOT / "tb" / name) for name in ("logic_tb.sv", "loop_model.sv", "logic_pins.sv")],
        "reset_tb": [str(ROOT / "tb" / name) for name in ("reset_tb.sv", "logic_pins.sv")],
    }
    for top, files in targets.items():
        output = folder / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + files + rtl
        result = subprocess.run(command, capture_output=True, text=True)
        (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not output.exists():
            raise BenchError(f"{top} does not compile:\n{result.stdout}{result.stderr}")


def simulate(folder, image, arguments, log_name):
    command = ["vvp", "-n", str(folder / image)] + arguments
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=CASE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log_name} timed out after {CASE_TIMEOUT} s")
    text = result.stdout + result.stderr
    (folder / f"{log_name}.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text or "VVP ERROR" in text:
        raise BenchError(f"{log_name} crashed (exit {result.returncode}):\n{text[-2000:]}")
    return text


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def parse_case(text, name):
    verdicts = [CASE_LINE.match(line.strip()) for line in text.splitlines()]
    verdicts = [match for match in verdicts if match]
    if len(verdicts) != 1:
        raise BenchError(f"case {name}: {len(verdicts)} verdict lines")
    verdict = verdicts[0]
    if verdict.group(1) != name:
        raise BenchError(f"case {name}: verdict names {verdict.group(1)}")
    passed = verdict.group(2) == "PASS"
    errors = int(verdict.group(3))
    if passed != (errors == 0):
        raise BenchError(f"case {name}: verdict {verdict.group(2)} with {errors} errors")
    return {"name": name, "passed": passed, "errors": errors, "cycles": int(verdict.group(4)),
            "figures": parse_figures(text),
            "checks": [line.strip() for line in text.splitlines() if line.startswith("check failed")]}


def parse_reset(text):
    figures = parse_figures(text)
    if "reset_unknowns" not in figures or "reset_samples" not in figures:
        raise BenchError("reset test printed no reset_unknowns or reset_samples")
    if figures["reset_samples"] < 1:
        raise BenchError("reset test took no samples")
    return int(figures["reset_unknowns"])


def summary(results, unknowns):
    lines = []
    for result in results:
        shown = " ".join(f"{key}={value:g}" for key, value in result["figures"].items())
        lines.append(f"case {result['name']} {'PASS' if result['passed'] else 'FAIL'} "
                     f"errors={result['errors']} {shown}".rstrip())
        lines.extend(f"  {check}" for check in result["checks"])
    lines.append(f"failures = {sum(not result['passed'] for result in results)}")
    lines.append(f"cases = {len(results)}")
    lines.append(f"reset_unknowns = {unknowns}")
    return "\n".join(lines)


def cold_figures(text):
    figures = parse_figures(text)
    for key in ("band", "trim_code", "cal_fail", "locked"):
        if key not in figures:
            raise BenchError(f"cold start printed no {key}")
    if figures["locked"] == 1 and "lock_time_us" not in figures:
        raise BenchError("cold start locked but printed no lock_time_us")
    return figures


def run_all(folder, parameters, extra):
    results = []
    for name, case_parameters in CASES:
        chosen = case_parameters or parameters
        text = simulate(folder, "logic_tb.vvp", [f"+case={name}", f"+params={chosen}"] + extra, name)
        results.append(parse_case(text, name))
    unknowns = parse_reset(simulate(folder, "reset_tb.vvp", [], "reset"))
    print(summary(results, unknowns))


def run_cold(folder, parameters, ratio, extra):
    if ratio % 2 or not 16 <= ratio <= 24:
        raise BenchError(f"ratio {ratio} is not an even number from 16 to 24")
    text = simulate(folder, "logic_tb.vvp", ["+case=cold", f"+ratio={ratio}", f"+params={parameters}"] + extra,
                    f"cold{ratio}")
    figures = cold_figures(text)
    if "lock_time_us" in figures:
        print(f"lock_time_us = {figures['lock_time_us']:.2f}")
    print(f"locked = {int(figures['locked'])}")
    print(f"band = {int(figures['band'])}")
    print(f"trim_code = {int(figures['trim_code'])}")
    print(f"cal_fail = {int(figures['cal_fail'])}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, default=DEFAULT_PARAMETERS,
                        help="loop parameter file for every case that has no file of its own")
    parser.add_argument("--case", choices=["all", "cold"], default="all")
    parser.add_argument("--ratio", type=int, default=20, help="divide ratio of a single cold start")
    parser.add_argument("--step-ps", type=float, default=None, help="loop model time step, 100 ps unless given")
    arguments = parser.parse_args()
    parameters = arguments.params.resolve()
    if not parameters.is_file():
        raise BenchError(f"no parameter file {parameters}")
    folder = build_folder()
    folder.mkdir(parents=True, exist_ok=True)
    compile_benches(folder)
    extra = [] if arguments.step_ps is None else [f"+step_ps={arguments.step_ps:g}"]
    if arguments.case == "cold":
        run_cold(folder, parameters, arguments.ratio, extra)
    else:
        run_all(folder, parameters, extra)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
