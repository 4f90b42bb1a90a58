import math
import os
import re
import subprocess
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent

# model checks off and hspice-style parameters, as the kit expects; a run without them expands the netlist ten times slower
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\n"


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def printed_values(log):
    """Every 'name = number' line of an ngspice log, by lower-case name."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.#()\[\]:]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def write_init(folder, name):
    """The folder's .spiceinit. Two runs may share a folder, and a file rewritten in place can be read
    empty by the other, which then runs without its settings, so it is written once and by rename."""
    init = Path(folder) / ".spiceinit"
    if init.exists() and init.read_text() == SPICE_INIT:
        return init
    temporary = Path(folder) / f".spiceinit.{name}"
    temporary.write_text(SPICE_INIT)
    os.replace(temporary, init)
    return init


def simulate(text, folder, name):
    """One ngspice batch run in its own folder; a failed run or an error line in its log raises."""
    write_init(folder, name)
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text(errors="replace")
    log += f"\nchild cpu seconds = {usage.ru_utime + usage.ru_stime:.3f}\n"
    (folder / f"{name}.log").write_text(log)
    fatal = re.search(r"(?im)^.*\b(error|aborted|singular matrix|timestep too small|could not find)\b.*$", log)
    if code != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit {code}"
        raise SimulationError(f"{name}: ngspice failed: {reason}")
    return log


def deck(title, circuit, control, osdi=None):
    """A deck on the corner's header and netlist, with the stand-ins and any compiled models."""
    lines = [title, f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'model/standin.spice'}", circuit, ".control", "set num_threads=1"]
    for model in ([osdi] if isinstance(osdi, (str, Path)) else osdi or []):
        lines.append(f"pre_osdi {model}")
    lines += [control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compile_model(folder, source="model/oscillator.va"):
    source = ROOT / source
    target = folder / (source.stem + ".osdi")
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"openvaf failed on {source.name}: " + result.stdout + result.stderr)
    return target


def transient(folder, name, circuit, stop, vectors, osdi, step, options=()):
    """A trapezoidal transient that writes the saved vectors, and its table and log."""
    saved = " ".join(vectors)
    extra = "".join(f"option {option}\n" for option in options)
    control = (f"save {saved}\nset numdgt=12\noption method=trap\noption klu\noption bypass=1\n{extra}"
               f"tran 20p {stop:.9g} 0 {step}\nrusage all\nset wr_singlescale\nset wr_vecnames\nwrdata {name}.txt {saved}")
    log = simulate(deck(f"nunta {name}", circuit, control, osdi), folder, name)
    return measure.read_wrdata(folder / f"{name}.txt"), log


def cpu_figures(log):
    figures = {}
    for key, pattern in (("cpu_s", r"child cpu seconds = ([0-9.]+)"),
                         ("analysis_s", r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)"),
                         ("time_points", r"Transient timepoints\s*=\s*([0-9.eE+-]+)"),
                         ("iterations", r"Transient iterations\s*=\s*([0-9.eE+-]+)")):
        match = re.search(pattern, log)
        if match:
            figures[key] = float(match.group(1))
    return figures


def read_rows(path, names):
    """Rows of finite numbers, one column a name, with the line number of each; '#' lines and blanks are skipped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"line {line_number}: {len(fields)} fields, {len(names)} expected")
        values = []
        for field, name in zip(fields, names):
            try:
                value = float(field)
            except ValueError as error:
                raise ValueError(f"line {line_number}: {name} '{field}' is not a number") from error
            if not math.isfinite(value):
                raise ValueError(f"line {line_number}: {name} is {field}")
            values.append(value)
        rows.append((line_number, values))
    if not rows:
        raise ValueError(f"{path} has no rows")
    return rows
