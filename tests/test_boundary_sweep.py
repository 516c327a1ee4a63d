import re

import numpy as np
import pytest

import boundary_sweep as sweep
import spice
from waves import WaveError

HIGH = 1.08
EDGE = sweep.LAUNCH_EDGE
STROBE = EDGE + 4.5e-9


def edge(time, start, width, low=0.0, high=HIGH):
    """A linear edge from low to high that starts at start and lasts width."""
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def latch_waves(passed, decided):
    """A flip-flop strobed at STROBE whose latch parts by half the swing at decided.

    The falling output falls linearly over 100 ps, so it passes half the swing 50 ps after it starts."""
    time = np.linspace(0, EDGE + 6.5e-9, 6501 + int(EDGE * 1e12))
    # rails and strobe come up at power-up, the strobe falls at the launch and rises at STROBE
    strobe = np.where(time < EDGE + 0.3e-9, edge(time, 0, 0.2e-9), edge(time, STROBE - 30e-12, 60e-12))
    falling = HIGH - edge(time, decided - 50e-12, 100e-12)
    waves = {"time": time, "strobe19": strobe, "q": np.zeros_like(time)}
    if passed:
        waves["xff.set_b"], waves["xff.reset_b"] = falling, np.full_like(time, HIGH)
        # q starts as set_b passes half the swing and takes 200 ps from rail to rail
        waves["q"] = edge(time, decided, 200e-12)
    else:
        waves["xff.set_b"], waves["xff.reset_b"] = np.full_like(time, HIGH), falling
    return waves


def test_passed_tap_decides_when_q_passes_half_the_swing():
    passed, decision, settle = sweep.decide(latch_waves(True, STROBE + 300e-12), "strobe19", HIGH)
    assert passed
    # q passes half the swing 100 ps after the latch, and 90% of it 80 ps later
    assert decision == pytest.approx(400e-12, abs=1e-12)
    assert settle == pytest.approx(STROBE + 480e-12, abs=1e-12)


def test_not_passed_tap_decides_when_the_latch_parts():
    passed, decision, settle = sweep.decide(latch_waves(False, STROBE + 250e-12), "strobe19", HIGH)
    assert not passed
    assert decision == pytest.approx(250e-12, abs=1e-12)
    assert settle == pytest.approx(STROBE + 250e-12, abs=1e-12)


def test_decision_follows_the_latch():
    early = sweep.decide(latch_waves(False, STROBE + 100e-12), "strobe19", HIGH)[1]
    late = sweep.decide(latch_waves(False, STROBE + 900e-12), "strobe19", HIGH)[1]
    assert early == pytest.approx(100e-12, abs=1e-12)
    assert late == pytest.approx(900e-12, abs=1e-12)


def test_glitch_on_a_low_q_moves_its_settle():
    waves = latch_waves(False, STROBE + 250e-12)
    time = waves["time"]
    bump = (time > STROBE + 400e-12) & (time < STROBE + 600e-12)
    waves["q"] = np.where(bump, 0.3, 0.0)
    passed, decision, settle = sweep.decide(waves, "strobe19", HIGH)
    assert not passed and decision == pytest.approx(250e-12, abs=1e-12)
    assert settle == pytest.approx(STROBE + 600e-12, abs=2e-12)


def test_q_against_the_latch_fails():
    waves = latch_waves(True, STROBE + 300e-12)
    waves["xff.set_b"], waves["xff.reset_b"] = waves["xff.reset_b"], waves["xff.set_b"]
    with pytest.raises(WaveError):
        sweep.decide(waves, "strobe19", HIGH)


def test_latch_that_never_parts_fails():
    waves = latch_waves(False, STROBE + 250e-12)
    waves["xff.reset_b"] = np.full_like(waves["time"], 0.6 * HIGH)
    with pytest.raises(WaveError):
        sweep.decide(waves, "strobe19", HIGH)


def test_q_stuck_between_the_rails_fails():
    waves = latch_waves(True, STROBE + 300e-12)
    waves["q"] = np.minimum(waves["q"], 0.7 * HIGH)
    with pytest.raises(WaveError):
        sweep.decide(waves, "strobe19", HIGH)


def test_q_high_before_the_strobe_fails():
    waves = latch_waves(False, STROBE + 250e-12)
    waves["q"] = np.full_like(waves["time"], HIGH)
    with pytest.raises(WaveError):
        sweep.decide(waves, "strobe19", HIGH)


def test_missing_probe_or_leaf_fails():
    waves = latch_waves(True, STROBE + 300e-12)
    del waves["xff.reset_b"]
    with pytest.raises(WaveError):
        sweep.decide(waves, "strobe19", HIGH)
    waves = latch_waves(True, STROBE + 300e-12)
    waves["strobe19"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        sweep.decide(waves, "strobe19", HIGH)


def test_window_ends_at_precharge():
    waves = latch_waves(False, STROBE + 1.5e-9)
    time = waves["time"]
    waves["strobe19"] = np.where(time > STROBE + 1.0e-9, 0.0, waves["strobe19"])
    with pytest.raises(WaveError):
        sweep.decide(waves, "strobe19", HIGH)


def test_register_edge_is_one_period_after_the_launch():
    time = np.linspace(0, EDGE + 9e-9, 9001 + int(EDGE * 1e12))
    clock = edge(time, EDGE + 0.15e-9, 0.1e-9) - edge(time, EDGE + 4.15e-9, 0.1e-9) + edge(time, EDGE + 8.15e-9, 0.1e-9)
    assert sweep.register_edge({"time": time, "clk_logic": clock}, HIGH) == pytest.approx(EDGE + 8.2e-9, abs=1e-12)
    early = time < EDGE + 8.1e-9
    with pytest.raises(WaveError):
        sweep.register_edge({"time": time[early], "clk_logic": clock[early]}, HIGH)


def step(shift, passed, decision, settle):
    return sweep.Step(shift, passed, decision, settle)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_step(order):
    steps = [step(0, False, 200e-12, 6.70e-9), step(1, True, 650e-12, 7.10e-9), step(2, True, 300e-12, 6.85e-9)][::order]
    longest, margin, passed = sweep.figures(steps, 10.2e-9)
    assert longest == pytest.approx(650e-12)
    assert margin == pytest.approx(3.1e-9)
    assert passed == 2


def test_figures_need_both_verdicts():
    with pytest.raises(WaveError):
        sweep.figures([step(0, True, 300e-12, 6.9e-9), step(1, True, 310e-12, 6.9e-9)], 10.2e-9)
    with pytest.raises(WaveError):
        sweep.figures([step(0, False, 300e-12, 6.9e-9)], 10.2e-9)
    with pytest.raises(WaveError):
        sweep.figures([], 10.2e-9)


def test_bisection_brackets_the_flip():
    asked = []

    def passes(shift):
        asked.append(shift)
        return shift >= 37

    low, high = sweep.bisect(passes, -359, 341, 6)
    assert low < 37 <= high and high - low <= 6
    assert len(asked) <= 2 + 7


def test_bisection_outside_its_bracket_fails():
    with pytest.raises(WaveError):
        sweep.bisect(lambda shift: shift >= -400, -359, 341, 6)
    with pytest.raises(WaveError):
        sweep.bisect(lambda shift: shift >= 400, -359, 341, 6)


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt saff inp inn strobe q vdd vss\n.ends saff\n")
    return str(path)


def test_deck_loads_every_other_tap_and_leaf(cells):
    deck = sweep.sweep_deck("* header", cells, 19, 4.0e-9, ["q"], 8.5e-9, "sweep.txt")
    assert "Xff n19 i19 strobe19 q vdd_core 0 saff" in deck
    loads = re.findall(r"^Xtap(\d+) n(\d+) i(\d+) ", deck, re.M)
    assert len(loads) == spice.TAPS - 1 and all(a == b == c for a, b, c in loads)
    assert "Xtap19 " not in deck
    leaves = re.findall(r"^Cleaf(\d+) strobe(\d+) 0 ", deck, re.M)
    assert len(leaves) == sweep.LEAVES - 1 and ("19", "19") not in leaves
    assert "Xq_load q_b q vdd_core 0 sg13g2_inv_4" in deck
    assert "uic" in deck and spice.COARSE.solver in deck


def test_deck_clock_sets_the_high_phase(cells):
    deck = sweep.sweep_deck("* header", cells, 19, 4.012e-9, ["q"], 8.5e-9, "sweep.txt")
    words = re.search(r"^Vclk clk_source 0 pulse\((.*)\)$", deck, re.M).group(1).split()
    delay, rise, fall, width, period = (float(word.rstrip("n")) for word in words[2:7])
    assert delay + rise / 2 == pytest.approx(EDGE * 1e9)
    assert rise == pytest.approx(0.1) and fall == pytest.approx(0.1)
    # the high phase runs between the 50% crossings of the two edges
    assert width + rise / 2 + fall / 2 == pytest.approx(4.012)
    assert period == pytest.approx(8.0)


def test_deck_rejects_a_tap_outside_the_line():
    with pytest.raises(spice.SpiceError):
        sweep.sweep_deck("* header", "/cells.spice", 0, 4.0e-9, ["q"], 8.5e-9, "sweep.txt")
    with pytest.raises(spice.SpiceError):
        sweep.sweep_deck("* header", "/cells.spice", 128, 4.0e-9, ["q"], 8.5e-9, "sweep.txt")


def test_arrivals_follow_the_launch_past_power_up():
    time = np.linspace(0, EDGE + 6e-9, 6001 + int(EDGE * 1e12))
    launch = EDGE + 0.5e-9
    glitch = (time > 0.2e-9) & (time < 0.4e-9)
    waves = {"time": time, "launch": np.where((time > launch) | glitch, HIGH, 0.0)}
    for k in range(1, spice.TAPS + 1):
        cross = launch + k * 220e-12
        waves[f"n{k}"] = np.where(time > cross, 0.8, 0.0)
        waves[f"i{k}"] = np.where(time > cross, 0.0, 0.8)
    found = sweep.arrivals(waves, HIGH)
    assert found[0] == pytest.approx(launch + 220e-12, abs=2e-12)
    assert found[18] == pytest.approx(launch + 19 * 220e-12, abs=2e-12)
    assert np.isnan(found[40])
    waves["launch"] = np.where(glitch, HIGH, 0.0)
    with pytest.raises(WaveError):
        sweep.arrivals(waves, HIGH)
