"""The wake deck's timing is the controller's: the deck releases RST wake_cycles x 20 ns after
EN rises, where the controller raises ready WAKE_CYCLES cycles after en."""
import os

import pytest

import lakra_bench as lb

ROOT = os.path.join(os.path.dirname(__file__), "..")


def read(path):
    with open(os.path.join(ROOT, path)) as f:
        return f.read()


def test_wake_deck_equals_rtl():
    rtl = lb.wake_cycles_rtl(read("rtl/lakra_ctrl.sv"))
    deck = lb.wake_cycles_deck(read("benches/wake.sp"))
    assert deck == rtl
    # the plan's bound: EN's rise to ready within 200 us at 50 MHz
    assert rtl * lb.T_CLK <= 200e-6 + 1e-12


def test_wake_parsers_known_answer():
    assert lb.wake_cycles_rtl("  parameter int WAKE_CYCLES  = 7500\n") == 7500
    assert lb.wake_cycles_rtl("  parameter int WAKE_CYCLES = 12, // note\n") == 12
    assert lb.wake_cycles_deck("* x\n.param wake_cycles=6400\n") == 6400


@pytest.mark.parametrize("text", ["", "parameter int WAKE_CYCLES = 5\nparameter int WAKE_CYCLES = 6\n",
                                  "parameter int WAKE_CYCLES = x\n"])
def test_wake_rtl_parser_refuses_missing_or_repeated(text):
    with pytest.raises(lb.BenchError):
        lb.wake_cycles_rtl(text)


@pytest.mark.parametrize("text", ["", ".param wake_cycles=5\n.param wake_cycles=6\n",
                                  ".param wake_cycles={w}\n"])
def test_wake_deck_parser_refuses_missing_or_repeated(text):
    with pytest.raises(lb.BenchError):
        lb.wake_cycles_deck(text)
