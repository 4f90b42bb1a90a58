import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

HEADER = ["* ta, extracted by Magic", ".subckt ta a b vdd vss"]
FOOTER = ["C0 a vss 1.5e-15", ".ends ta"]


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_add_and_count():
    lines = HEADER + [
        "X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
        "X2 vss b a vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=1.2k ps=2 w=1.5 l=0.15",
    ] + FOOTER
    (device,) = devices(merge.merged(lines))
    values = dict(field.split("=") for field in device[6:])
    assert float(values["w"]) == pytest.approx(2.0)
    assert values["nf"] == "2"
    assert float(values["as"]) == pytest.approx(1200.07)
    assert "C0 a vss 1.5e-15" in merge.merged(lines)


def test_series_fingers_and_other_lengths_stay_apart():
    lines = HEADER + [
        "X1 a b mid vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
        "X2 mid b vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
        "X3 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=1",
        "X4 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
    ] + FOOTER
    found = devices(merge.merged(lines))
    assert len(found) == 4
    assert all(field.endswith("nf=1") for field in (device[-1] for device in found))


def test_a_multiplier_or_a_garbled_size_fails():
    with pytest.raises(ValueError, match="m"):
        merge.merged(HEADER + ["X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=2"])
    with pytest.raises(ValueError, match="number"):
        merge.merged(HEADER + ["X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=x ps=1 w=1 l=0.15"])
    with pytest.raises(KeyError):
        merge.merged(HEADER + ["X1 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.15"])
