import numpy as np
import pytest

import spice


def test_rows_keep_line_numbers_and_values(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# band voltage\n\n3 0.45\n4 1.25e0\n")
    assert spice.read_rows(path, ("band", "voltage")) == [(3, [3.0, 0.45]), (4, [4.0, 1.25])]


@pytest.mark.parametrize("text, message", [
    ("1 0.45 7\n", "3 fields, 2 expected"),
    ("1 volts\n", "voltage 'volts' is not a number"),
    ("1 nan\n", "voltage is nan"),
    ("# only a comment\n", "has no rows"),
])
def test_garbled_rows_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        spice.read_rows(path, ("band", "voltage"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        spice.read_rows(tmp_path / "absent.txt", ("band",))


def test_printed_values_read_names_and_skip_words():
    log = "ibias = 5.870e-01\nxbias.sum = 0.9\nstatus = ok\n"
    assert spice.printed_values(log) == {"ibias": 0.587, "xbias.sum": 0.9}


def test_setting_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER is not set"):
        spice.setting("SIGNOFF_HEADER")


def test_init_is_written_once_and_mended(tmp_path):
    init = spice.write_init(tmp_path, "first")
    assert init.read_text() == spice.SPICE_INIT
    inode = init.stat().st_ino
    spice.write_init(tmp_path, "second")
    assert init.stat().st_ino == inode
    init.write_text("")
    spice.write_init(tmp_path, "third")
    assert init.read_text() == spice.SPICE_INIT
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


@pytest.mark.ngspice
def test_transient_takes_its_options(tmp_path, monkeypatch):
    # an rc of 1 ns driven by a step reaches 1 - 1/e at 1 ns, with the option in the deck
    (tmp_path / "empty.spice").write_text("* nothing\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "empty.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "empty.spice"))
    circuit = "vstep in 0 pwl(0 0 1p 1)\nr1 in out 1k\nc1 out 0 1p\n"
    table, log = spice.transient(tmp_path, "rc", circuit, 2e-9, ["v(out)"], None, "5p", ("noopiter",))
    assert "option noopiter" in (tmp_path / "rc.sp").read_text()
    assert np.interp(1e-9, table["time"], table["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=5e-3)
    with pytest.raises(spice.SimulationError):
        spice.transient(tmp_path, "bad", circuit, 2e-9, ["v(nowhere)"], None, "5p", ("noopiter",))
