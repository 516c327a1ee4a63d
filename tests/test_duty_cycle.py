import pytest

import duty_cycle
import spice


def test_sensitivity_in_lsb_per_percent():
    assert duty_cycle.sensitivity([0.45, 0.50, 0.55], [54, 60, 66]) == pytest.approx(1.2)
    assert duty_cycle.sensitivity([0.45, 0.50, 0.55], [66, 60, 54]) == pytest.approx(-1.2)
    assert duty_cycle.sensitivity([0.55, 0.45, 0.50], [66, 54, 60]) == pytest.approx(1.2)


@pytest.mark.parametrize("duties, codes", [([0.45, 0.55], [54]), ([0.5, 0.5], [60, 61]), ([0.45], [54]),
                                           ([45, 55], [54, 66]), ([0.45, 0.55], [54, float("nan")])])
def test_sensitivity_refuses_garbled_input(duties, codes):
    with pytest.raises(ValueError):
        duty_cycle.sensitivity(duties, codes)


def clock(deck):
    return next(line for line in deck.splitlines() if line.startswith("Vclk"))


def test_cycle_deck_duty_sets_the_high_time():
    deck = lambda **duty: spice.cycle_deck("* header\n", "cells.spice", "/root", ["strobe1"], 8.5e-9, **duty)
    assert clock(deck()) == "Vclk clk_source 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 3.9n 8n)"
    assert " 0.1n 0.1n 4.3n 8n)" in clock(deck(duty=0.55))
    assert " 0.1n 0.1n 3.5n 8n)" in clock(deck(duty=0.45))
    with pytest.raises(spice.SpiceError):
        deck(duty=0.95)
