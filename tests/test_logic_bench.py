# ============================================================================
# test_logic_bench.py  log parsing of the logic bench
# ============================================================================
import pytest

import logic

FINISH = "benches/logic_tb.sv:152: $finish called at 39006000 (1ps)\n"


def test_good_log():
    log = "failures = 0\nreset_unknowns = 0\n" + FINISH
    assert logic.figures(log) == {"failures": 0, "reset_unknowns": 0}


def test_log_with_failures():
    log = ("FAIL  cycle 2134  search: BUSY lasted 192 clocks, expected 193\n"
           "FAIL  cycle 3891  search after RST_N: trim 11 = 31 leaves 31.35 mV, ideal 10\n"
           "failures = 2\nreset_unknowns = 5280\n" + FINISH)
    assert logic.figures(log) == {"failures": 2, "reset_unknowns": 5280}


def test_missing_line():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.figures("failures = 0\n" + FINISH)


def test_empty_log():
    with pytest.raises(logic.BenchError, match="failures or reset_unknowns"):
        logic.figures("")


@pytest.mark.parametrize("value", ["x", "-1", "3.5", "", "1 2", "0x10"])
def test_garbled_number(value):
    with pytest.raises(logic.BenchError, match="failures"):
        logic.figures(f"failures = {value}\nreset_unknowns = 0\n")


def test_line_printed_twice():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures("failures = 0\nreset_unknowns = 0\nfailures = 0\n")
