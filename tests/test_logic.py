# ----------------------------------------------------------------------------
# test_logic.py: the logic bench's readings on inputs with known answers
# ----------------------------------------------------------------------------
"""Code under test: python/hurvo/logic.py and benches/logic.py.

tests/cases/logic_model_run.txt holds the measure lines of one ngspice case of the logic bench
(band 2, VTUNE 0.2 V: CODE 122, DIV8 64 periods in 209.485 ns); logic_reset_run.txt the output of
the Icarus reset test on the counter as it is; logic_reset_fault.txt the same on the counter with
tests/faults/window_close_late.patch applied (13 failing code cases). All three are run outputs,
kept as they were printed.
"""

import importlib.util
from pathlib import Path

import pytest

from hurvo.logic import (LogicError, bit_level, code_from_bits, code_ok, expected_code, f0_from_div8,
                         read_values)

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def volts(code):
    """CODE[7] .. CODE[0] as rail voltages."""
    return [VDD * ((code >> b) & 1) for b in range(7, -1, -1)]


# ---- figure lines ----

def test_read_values_of_a_run():
    vals = read_values((CASES / "logic_model_run.txt").read_text(), ["t_a", "t_b", "b7", "done_end"])
    assert vals["t_a"] == pytest.approx(5.629718e-07)
    assert vals["done_end"] == pytest.approx(1.2)


def test_read_values_missing_fails():
    with pytest.raises(LogicError):
        read_values("t_a = 1e-9\n", ["t_a", "t_b"])


def test_read_values_garbled_fails():
    with pytest.raises(LogicError):
        read_values("t_a = 1.2e-9x\n", ["t_a"])


def test_read_values_nan_and_repeat_fail():
    with pytest.raises(LogicError):
        read_values("t_a = nan\n", ["t_a"])
    with pytest.raises(LogicError):
        read_values("t_a = 1e-9\nt_a = 2e-9\n", ["t_a"])


def test_read_values_empty_fails():
    with pytest.raises(LogicError):
        read_values("", ["failures"])


# ---- bits and codes ----

def test_code_from_bits_known_and_order():
    assert code_from_bits(volts(122), VDD) == 122
    # CODE[7] comes first: 122 read the other way round would be 94
    assert code_from_bits(list(reversed(volts(122))), VDD) == 94
    assert code_from_bits(volts(255), VDD) == 255
    assert code_from_bits(volts(0), VDD) == 0


def test_unknown_bit_is_never_read():
    levels = volts(122)
    levels[3] = 0.6          # the bridge's level for X and Z
    with pytest.raises(LogicError):
        code_from_bits(levels, VDD)
    with pytest.raises(LogicError):
        bit_level(0.5, VDD)
    assert bit_level(0.29, VDD) == 0 and bit_level(0.91, VDD) == 1


def test_wrong_bit_count_fails():
    with pytest.raises(LogicError):
        code_from_bits(volts(122)[:7], VDD)


def test_expected_code_and_saturation():
    assert expected_code(2.44e9) == pytest.approx(122.0)
    assert expected_code(5.3e9) == 255.0
    assert expected_code(0.0) == 0.0
    with pytest.raises(LogicError):
        expected_code(float("nan"))


def test_f0_from_div8_known_and_factor_of_two():
    f0 = f0_from_div8(100e-9, 100e-9 + 64 * 8 / 2.44e9, 64)
    assert f0 == pytest.approx(2.44e9, rel=1e-9)
    # timing 32 periods as 64 halves the frequency: the answer must move by that factor
    assert f0_from_div8(100e-9, 100e-9 + 32 * 8 / 2.44e9, 64) == pytest.approx(4.88e9, rel=1e-9)
    with pytest.raises(LogicError):
        f0_from_div8(200e-9, 100e-9, 64)      # edges in the wrong order


def test_code_within_one_count_both_ways():
    assert code_ok(123, 122.2) and code_ok(121, 122.0)
    assert not code_ok(124, 122.5 - 0.4) and not code_ok(120, 121.5)
    assert not code_ok(128, 122.2) and not code_ok(122.2, 128)


# ---- the bench's verdicts ----

def test_judge_of_a_run_passes():
    b = bench()
    case = [c for c in b.cases() if c.name == "band2_vt020"][0]
    vals = read_values((CASES / "logic_model_run.txt").read_text())
    failed, comment = b.judge(case, vals)
    assert not failed, comment
    assert "got CODE 122" in comment


def test_judge_catches_a_code_six_high():
    b = bench()
    case = [c for c in b.cases() if c.name == "band2_vt020"][0]
    vals = read_values((CASES / "logic_model_run.txt").read_text())
    for bit, v in enumerate(reversed(volts(128))):
        vals[f"b{bit}"] = v
    failed, comment = b.judge(case, vals)
    assert failed and "off by more than 1" in comment


def test_judge_catches_output_high_under_reset_and_done_low():
    b = bench()
    case = [c for c in b.cases() if c.name == "band2_vt020"][0]
    vals = read_values((CASES / "logic_model_run.txt").read_text())
    vals["h0_done"] = VDD
    vals["done_end"] = 0.6
    failed, comment = b.judge(case, vals)
    assert failed and "while RST_N is held" in comment and "DONE not high" in comment


def test_judge_stopped_vco_that_ran_fails():
    b = bench()
    case = [c for c in b.cases() if c.name == "vco_stopped"][0]
    vals = {f"h0_{k}": 0.0 for k in list(range(8)) + ["done"]}
    vals.update({f"b{k}": 0.0 for k in range(8)})
    vals.update(done_end=VDD, div8_max=0.0)
    assert not b.judge(case, vals)[0]
    vals["div8_max"] = VDD
    assert b.judge(case, vals)[0]


def test_parse_reset_of_runs():
    b = bench()
    fails, unknown, lines = b.parse_reset((CASES / "logic_reset_run.txt").read_text())
    assert (fails, unknown, len(lines)) == (0, 0, 19)
    fails, unknown, lines = b.parse_reset((CASES / "logic_reset_fault.txt").read_text())
    assert (fails, unknown, len(lines)) == (13, 0, 19)


def test_parse_reset_cut_or_garbled_fails():
    b = bench()
    text = (CASES / "logic_reset_run.txt").read_text()
    with pytest.raises(LogicError):
        b.parse_reset(text.replace("$finish called", "stopped"))          # did not end
    with pytest.raises(LogicError):
        b.parse_reset(text.replace("reset_unknown = 0", "reset_unknown = x"))
    with pytest.raises(LogicError):
        b.parse_reset("\n".join(text.splitlines()[1:]))                  # a case line lost
    with pytest.raises(LogicError):
        b.parse_reset(text.replace("code_failures = 0", "code_failures = 2"))
    with pytest.raises(LogicError):
        b.parse_reset("")
