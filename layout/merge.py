import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZES = ("ad", "as", "pd", "ps", "w")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def merged(lines):
    """The extracted netlist with parallel fingers joined into one device of nf fingers.

    Fingers are parallel when they share model, gate, body, length and the pair of
    source and drain nets; widths, areas and perimeters add, and nf counts them.
    """
    devices = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "fet" not in line:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model = fields[:6]
        values = dict(field.split("=", 1) for field in fields[6:])
        unknown = set(values) - set(SIZES) - {"l", "nf", "m"}
        if unknown or values.get("m", "1") != "1":
            raise ValueError(f"{name}: cannot merge a device with {sorted(unknown) or 'm'}")
        key = (model, gate, body, values["l"], frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "nf": 0,
                            **{size: 0.0 for size in SIZES}}
            out.append(key)
        device = devices[key]
        device["nf"] += int(values.get("nf", "1"))
        for size in SIZES:
            device[size] += number(values[size])
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, gate, body, length, _ = item
            d = devices[item]
            sizes = " ".join(f"{size}={d[size]:.6g}" for size in SIZES)
            text.append(f"{d['name']} {d['drain']} {gate} {d['source']} {body} {model} {sizes} l={length} nf={d['nf']}")
        else:
            text.append(item)
    return "\n".join(text) + "\n"


def main(arguments):
    source, target = Path(arguments[0]), Path(arguments[1])
    lines = source.read_text().splitlines()
    if not any(re.match(r"\.subckt\s", line, re.I) for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* parallel fingers merged by layout/merge.py from {source}\n" + merged(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
