import numpy as np
import pytest

import ramp
import spice
from waves import WaveError

HIGH = 1.2


def test_segments_join_over_the_whole_ramp():
    parts = ramp.segment_rails()
    assert [cycles for _, _, cycles in parts] == [10, 10, 10, 10]
    assert parts[0][0] == pytest.approx(0.80) and parts[-1][1] == pytest.approx(1.20)
    for (_, end, _), (start, _, _) in zip(parts, parts[1:]):
        assert start == pytest.approx(end)


def test_segments_must_hold_whole_cycles():
    with pytest.raises(ValueError):
        ramp.segment_rails(3)


def test_deck_holds_the_rail_through_the_warm_up_then_ramps(tmp_path):
    (tmp_path / "build/rtl").mkdir(parents=True)
    (tmp_path / "build/rtl/jamb_tap_cosim.vvp").write_text("")
    deck = ramp.ramp_deck("* header\n", "cells.spice", tmp_path, 0.9, 1.0, 10, "ramp.txt")
    assert "pwl(0 0 0.2n 0.9000 9n 0.9000 89n 1.0000)" in deck
    assert "tran 20p 92.5n uic" in deck and spice.COARSE.solver in deck
    assert "Vtarget5 target5 0 {vdd}" in deck and "Vtarget1 target1 0 0" in deck


def test_deck_needs_the_compiled_logic(tmp_path):
    with pytest.raises(spice.SpiceError):
        ramp.ramp_deck("* header\n", "cells.spice", tmp_path, 0.9, 1.0, 10, "ramp.txt")


def waves(codes, stop=None):
    """Clock edges at 1 + 8n ns, launch 0.2 ns and strobe 4.3 ns after each, a rail rising 1 mV a ns from
    9 ns, and the code of cycle n driven from 0.5 ns after edge n + 1."""
    time = np.arange(0, (stop or 8e-9 * (len(codes) + 1) + 4.5e-9), 10e-12)
    phase = (time - 1e-9) % 8e-9
    cycle = np.floor((time - 1e-9) / 8e-9).astype(int)
    result = {"time": time,
              "clk_in": np.where((time > 0.95e-9) & (phase < 4e-9), HIGH, 0.0),
              "launch": np.where((time > 1.1e-9) & (phase > 0.2e-9) & (phase < 4.5e-9), HIGH, 0.0),
              "strobe1": np.where((time > 1.1e-9) & (phase > 4.3e-9) & (phase < 5.3e-9), HIGH, 0.0),
              "vmon": 0.9 + np.clip(time - 9e-9, 0, None) * 1e6}
    registered = np.zeros_like(time, dtype=int)
    for n, code in enumerate(codes, 1):
        registered[(cycle > n) | ((cycle == n + 1) & (phase > 0.5e-9))] = code
    for bit in range(7):
        result[f"code{bit}"] = np.where(registered >> bit & 1, HIGH, 0.0)
    return result


def test_codes_and_rails_of_each_cycle():
    rows = ramp.segment_cycles(waves([31, 100, 64]), HIGH, 3)
    assert [code for _, _, code in rows] == [31, 100, 64]
    assert rows[0][0] == pytest.approx(0.9002, abs=2e-5) and rows[0][1] == pytest.approx(0.9043, abs=2e-5)
    assert rows[2][1] == pytest.approx(0.9203, abs=2e-5)


def test_run_ending_before_the_last_code_fails():
    with pytest.raises(WaveError):
        ramp.segment_cycles(waves([31, 40, 50], stop=33.5e-9), HIGH, 3)


def test_missing_strobe_fails():
    trace = waves([31, 40])
    trace["strobe1"] = np.zeros_like(trace["time"])
    with pytest.raises(WaveError):
        ramp.segment_cycles(trace, HIGH, 2)


def test_reversals_count_falling_codes_on_a_rising_rail():
    assert ramp.reversals([0.80, 0.81], [40, 41]) == 0
    assert ramp.reversals([0.80, 0.81], [41, 40]) == 1
    assert ramp.reversals([0.80, 0.81, 0.82, 0.83], [40, 39, 41, 40]) == 2
    assert ramp.reversals([0.81, 0.80], [41, 40]) == 0


def test_reversals_need_one_rail_to_each_code():
    with pytest.raises(ValueError):
        ramp.reversals([0.80, 0.81], [40])
    with pytest.raises(ValueError):
        ramp.reversals([0.80], [40])
