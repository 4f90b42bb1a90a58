import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import loads  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETS = ["slow", "div_chain", "ref_out", "slow_b", "div_chain_b", "ref_out_b"]


def run(name):
    return loads.main([str(CASES / f"loads_{name}.spice")])


def test_known_sums():
    totals = loads.capacitances((CASES / "loads_known.spice").read_text().splitlines(), NETS)
    expected = {"slow": 102.0, "div_chain": 100.5, "ref_out": 101.5,
                "slow_b": 150.0, "div_chain_b": 150.0, "ref_out_b": 150.0}
    for net, femtofarads in expected.items():
        assert totals[net] * 1e15 == pytest.approx(femtofarads, rel=1e-9)


def test_known_sums_printed(capsys):
    run("known")
    out = capsys.readouterr().out
    assert "slow 102.0 fF div_chain 100.5 fF ref_out 101.5 fF, spread 1.5% (pfet enables)" in out
    assert "slow_b 150.0 fF div_chain_b 150.0 fF ref_out_b 150.0 fF, spread 0.0% (nfet enables)" in out


def test_spread():
    assert loads.spread([100.0, 94.9, 97.0]) == pytest.approx(0.051)
    assert loads.spread([94.9, 97.0, 100.0]) == pytest.approx(0.051)


@pytest.mark.parametrize("name", ["over_switch", "over_copy"])
def test_spread_over_five_percent_fails(name, capsys):
    with pytest.raises(SystemExit) as failure:
        run(name)
    assert failure.value.code == 1
    assert "spread 5.1% over 5%" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["under_switch", "under_copy"])
def test_spread_under_five_percent_passes(name, capsys):
    run(name)
    assert "spread 4.9%" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [
    ("missing_net", "no capacitance on div_chain_b"),
    ("garbled", "line 7: unreadable capacitance 1O0f"),
    ("short_card", "line 5: a C card needs name, two nets and a value"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(SystemExit) as failure:
        run(name)
    assert message in str(failure.value.code)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        loads.main([str(tmp_path / "ta_merged.spice")])
    assert "no such file" in str(failure.value.code)
