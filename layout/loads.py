import sys
from pathlib import Path

from merge import number

# the switch net, the replica's output and the third copy's output, one group a polarity
GROUPS = {
    "pfet enables": ("slow", "div_chain", "ref_out"),
    "nfet enables": ("slow_b", "div_chain_b", "ref_out_b"),
}
# largest spread of a group, (max - min) / max
LIMIT = 0.05


def capacitances(lines, nets):
    """Capacitance on each net, summed over every C card that touches it."""
    totals = {net: 0.0 for net in nets}
    seen = set()
    for index, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise ValueError(f"line {index}: a C card needs name, two nets and a value: {line.strip()}")
        _, first, second, value = fields
        try:
            farads = number(value)
        except ValueError:
            raise ValueError(f"line {index}: unreadable capacitance {value}") from None
        for net in {first, second} & set(nets):
            totals[net] += farads
            seen.add(net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    return totals


def spread(values):
    return (max(values) - min(values)) / max(values)


def main(arguments):
    path = Path(arguments[0]) if arguments else Path("build/layout/ta_merged.spice")
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    nets = [net for group in GROUPS.values() for net in group]
    try:
        totals = capacitances(path.read_text().splitlines(), nets)
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")
    failed = False
    for name, group in GROUPS.items():
        values = [totals[net] for net in group]
        ratio = spread(values)
        print(" ".join(f"{net} {totals[net] * 1e15:.1f} fF" for net in group)
              + f", spread {ratio * 100:.1f}% ({name})")
        if ratio > LIMIT:
            print(f"{path}: {name} spread {ratio * 100:.1f}% over {LIMIT * 100:.0f}%")
            failed = True
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
