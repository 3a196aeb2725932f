# ============================================================================
# test_logic_bench.py  log parsing of the logic bench
# ============================================================================
import pytest

import logic

FINISH = "benches/logic_tb.sv:181: $finish called at 37796000 (1ps)\n"
GOOD = "search_clocks = 110\nfailures = 0\nreset_unknowns = 0\n"


def test_good_log():
    assert logic.figures(GOOD + FINISH) == {
        "failures": 0, "reset_unknowns": 0, "search_clocks": 110}


def test_log_with_failures():
    log = ("FAIL  cycle 2134  search: BUSY lasted 112 clocks, expected 110\n"
           "FAIL  cycle 3891  search after RST_N: trim 11 = 31 leaves 31.35 mV (offset 8.10 mV)\n"
           "search_clocks = 112\nfailures = 2\nreset_unknowns = 5280\n" + FINISH)
    assert logic.figures(log) == {"failures": 2, "reset_unknowns": 5280, "search_clocks": 112}


def test_order_of_lines():
    log = "reset_unknowns = 3\nfailures = 1\nsearch_clocks = 121\n"
    assert logic.figures(log) == {"failures": 1, "reset_unknowns": 3, "search_clocks": 121}


def test_clock_count_not_taken_from_a_failure_line():
    log = "FAIL  cycle 9  search_clocks = 5\n" + GOOD
    assert logic.figures(log)["search_clocks"] == 110


@pytest.mark.parametrize("name", ["failures", "reset_unknowns", "search_clocks"])
def test_missing_line(name):
    log = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith(name))
    with pytest.raises(logic.BenchError, match=name):
        logic.figures(log + FINISH)


def test_empty_log():
    with pytest.raises(logic.BenchError, match="failures or reset_unknowns or search_clocks"):
        logic.figures("")


@pytest.mark.parametrize("value", ["x", "-1", "3.5", "", "1 2", "0x10"])
@pytest.mark.parametrize("name", ["failures", "search_clocks"])
def test_garbled_number(name, value):
    log = GOOD.replace(f"{name} = {0 if name == 'failures' else 110}", f"{name} = {value}")
    with pytest.raises(logic.BenchError, match=name):
        logic.figures(log)


def test_line_printed_twice():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures(GOOD + "search_clocks = 110\n")
