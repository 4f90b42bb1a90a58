import os
import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parents[1]

PASSED = """lock_time_us = 17.68
band = 3
trim_code = 38
cal_fail = 0
cold ratio=16 band=3 trim_code=38 expected_code=38 vctrl=0.864
frequency_error = 0 phase_mean_quarter_codes = 3
case cold16 PASS errors=0 cycles=2993
tb/logic_tb.sv:416: $finish called at 59870000000 (1fs)
"""

FAILED = """lock_time_us = 17.36
band = 8
loss_of_lock_cycles = 10
check failed at cycle 984: loss_of_lock within 8 cycles
frequency_error = -1024
case stopped FAIL errors=1 cycles=3087
"""


def test_passed_case():
    result = logic.parse_case(PASSED, "cold16")
    assert result["passed"]
    assert result["errors"] == 0
    assert result["cycles"] == 2993
    assert result["figures"]["lock_time_us"] == pytest.approx(17.68)
    assert result["figures"]["band"] == 3
    assert result["figures"]["trim_code"] == 38


def test_failed_case_is_counted():
    failed = logic.parse_case(FAILED, "stopped")
    passed = logic.parse_case(PASSED, "cold16")
    assert not failed["passed"]
    assert failed["checks"] == ["check failed at cycle 984: loss_of_lock within 8 cycles"]
    assert failed["figures"]["frequency_error"] == -1024
    for results in ([failed, passed], [passed, failed]):
        text = logic.summary(results, 0)
        assert "failures = 1" in text.splitlines()
        assert "cases = 2" in text.splitlines()
        assert "reset_unknowns = 0" in text.splitlines()
        assert "case stopped FAIL errors=1" in text


def test_missing_verdict_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(PASSED.replace("case cold16 PASS errors=0 cycles=2993\n", ""), "cold16")


def test_garbled_verdict_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case(PASSED.replace("case cold16 PASS", "case cold16 PAS"), "cold16")
    with pytest.raises(logic.BenchError):
        logic.parse_case(PASSED.replace("PASS errors=0", "PASS errors=2"), "cold16")
    with pytest.raises(logic.BenchError):
        logic.parse_case(PASSED + "case cold16 PASS errors=0 cycles=2993\n", "cold16")
    with pytest.raises(logic.BenchError):
        logic.parse_case(PASSED, "cold24")


def test_reset_figures():
    assert logic.parse_reset("reset_samples = 817\nreset_unknowns = 18\n") == 18
    assert logic.parse_reset("reset_samples = 817\nreset_unknowns = 0\n") == 0
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_samples = 817\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_samples = 817\nreset_unknowns = x\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_samples = 0\nreset_unknowns = 0\n")


def test_cold_figures():
    figures = logic.cold_figures(PASSED + "locked = 1\n")
    assert figures["lock_time_us"] == pytest.approx(17.68)
    assert figures["cal_fail"] == 0
    unlocked = "band = 15\ntrim_code = 1\ncal_fail = 1\nlocked = 0\n"
    assert logic.cold_figures(unlocked)["cal_fail"] == 1
    with pytest.raises(logic.BenchError):
        logic.cold_figures(PASSED)
    with pytest.raises(logic.BenchError):
        logic.cold_figures(PASSED.replace("lock_time_us = 17.68\n", "") + "locked = 1\n")


def test_missing_parameter_file_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--params", str(tmp_path / "none.txt")],
                            capture_output=True, text=True, env={"PATH": os.environ["PATH"],
                                                                 "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_compile_failure_raises(tmp_path, monkeypatch):
    for folder in ("rtl", "tb"):
        (tmp_path / folder).mkdir()
    (tmp_path / "rtl" / "broken.sv").write_text("module broken (input logic a;\nendmodule\n")
    for name in ("logic_tb.sv", "loop_model.sv", "reset_tb.sv", "logic_pins.sv"):
        (tmp_path / "tb" / name).write_text("")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.compile_benches(tmp_path)


@pytest.mark.parametrize("change", ["unknown", "missing", "word", "suffix"])
def test_bad_parameter_file_exits_nonzero(tmp_path, change):
    lines = logic.DEFAULT_PARAMETERS.read_text().splitlines()
    if change == "unknown":
        lines.append("pump_gain 6")
    elif change == "missing":
        lines = [line for line in lines if not line.startswith("band_4_k1 ")]
    elif change == "word":
        lines = ["ta_gain six" if line.startswith("ta_gain ") else line for line in lines]
    else:
        lines = ["filter_r 18k0x" if line.startswith("filter_r ") else line for line in lines]
    assert lines != logic.DEFAULT_PARAMETERS.read_text().splitlines()
    parameters = tmp_path / "params.txt"
    parameters.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--case", "cold", "--params", str(parameters)],
                            capture_output=True, text=True, env={"PATH": os.environ["PATH"],
                                                                 "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "lock_time_us" not in result.stdout


def test_case_files_follow_the_fitted_file(tmp_path):
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    try:
        import logic_params
    finally:
        sys.path.pop(0)
    logic_params.main(tmp_path)
    for name in ("logic_params_boundary.txt", "logic_params_unreachable.txt"):
        assert (tmp_path / name).read_text() == (ROOT / "tests" / "cases" / name).read_text()
