import numpy as np
import pytest

import staircase_post
from waves import WaveError

STEP = 10e-12
EDGE0 = 1e-9
PERIOD = 8e-9
LEVELS = [0.0, 0.0, 1.00, 0.80, 0.85, 0.95, 1.05, 1.20, 1.05, 1.05, 1.00, 1.00]
CYCLES = len(LEVELS)
DEAD = staircase_post.DEAD_CYCLES


def synthetic(samples, flags=None, gaps=None, high=1.2):
    """Waves of a staircase run whose cycle n samples code samples[n], registered at edge n + 1."""
    time = np.arange(0, EDGE0 + CYCLES * PERIOD + 3.5e-9, STEP)
    phase = (time - EDGE0 + 0.05e-9) % PERIOD
    waves = {"time": time, "vdd": np.full_like(time, high)}
    waves["clk_in"] = np.where((time > EDGE0 - 0.05e-9) & (phase < 4e-9), high, 0.0)

    rail = np.full_like(time, LEVELS[0])
    for number in range(1, len(LEVELS)):
        start = EDGE0 + number * PERIOD - 1.5e-9
        if number == DEAD + 8:
            start = EDGE0 + (DEAD + 7) * PERIOD + 0.55e-9
        rail[time >= start] = LEVELS[number]
    waves["vmon"] = rail

    registered = np.zeros_like(time, dtype=int)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for number, code in enumerate(samples):
        at = time >= EDGE0 + (number + 1) * PERIOD + 0.4e-9
        registered[at] = code
        wrong = flags is not None and number in flags
        up[at] = high * ((code < staircase_post.TARGET) != wrong)
        down[at] = high * (code > staircase_post.TARGET)
    for bit in range(7):
        waves[f"code{bit}"] = high * ((registered >> bit) & 1)
    waves["up"] = up
    waves["down"] = down

    gaps = gaps or [1.3e-9] * CYCLES
    strobe = np.zeros_like(time)
    clear = np.full_like(time, high)
    for number in range(CYCLES):
        edge = EDGE0 + number * PERIOD
        strobe[(time >= edge + 4.35e-9) & (time < edge + 8e-9)] = high
        clear[(time >= edge + 0.2e-9) & (time < edge + 4.35e-9 + gaps[number])] = 0.0
    waves["strobe_first"] = strobe
    waves["strobe_last"] = strobe
    waves["clear"] = clear
    return waves


GOOD = [0, 0, 60, 30, 38, 49, 64, 93, 64, 63, 61, 61]


def test_monotonic_staircase():
    result = staircase_post.figures(synthetic(GOOD))
    assert result["reversals"] == 0
    assert result["code_1v00"] == 61
    assert result["code_cycle1"] == 30
    assert result["code_cycle5"] == 93
    assert result["rail_cycle5"] == pytest.approx(1.20)
    assert result["flag_errors"] == 0
    assert result["droop_cycles"] == 2
    assert result["dead_rail_errors"] == 0
    assert result["code_dead1"] == 0 and result["code_dead2"] == 0


@pytest.mark.parametrize("cycle, code, figure, expected", [
    (7, 63, "reversals", 2),        # the 1.20 V cycle below both 1.05 V cycles
    (9, 70, "reversals", 0),        # the droop cycle is not steady, so it is never compared
    (10, 64, "droop_cycles", 3),    # the second edge after the droop is still 3 LSB off
    (10, 62, "droop_cycles", 2),    # 1 LSB off counts as settled
    (0, 127, "dead_rail_errors", 1),  # a dead rail read as full scale
    (1, 1, "dead_rail_errors", 1),
])
def test_one_changed_code(cycle, code, figure, expected):
    codes = list(GOOD)
    codes[cycle] = code
    assert staircase_post.figures(synthetic(codes))[figure] == expected


def test_wrong_flag_is_counted():
    assert staircase_post.figures(synthetic(GOOD, flags={6}))["flag_errors"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_gap_is_reported(order):
    gaps = [1.4e-9, 1.3e-9, 1.5e-9, 1.1e-9, 1.6e-9, 1.3e-9, 1.2e-9, 1.5e-9, 1.45e-9, 1.35e-9, 1.25e-9, 1.3e-9][::order]
    result = staircase_post.figures(synthetic(GOOD, gaps=gaps))
    assert result["strobe_clear_gap_ns"] == pytest.approx(1.1, abs=0.02)


def test_too_few_edges_fail():
    waves = synthetic(GOOD)
    keep = waves["time"] < 60e-9
    with pytest.raises(WaveError):
        staircase_post.figures({name: value[keep] for name, value in waves.items()})


def test_missing_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert staircase_post.main() == 1
    assert "staircase.txt" in capsys.readouterr().err


def test_dead_rail_without_up_is_an_error():
    waves = synthetic(GOOD)
    dead = (waves["time"] > EDGE0 + PERIOD) & (waves["time"] < EDGE0 + 2 * PERIOD)
    waves["up"][dead] = 0.0
    result = staircase_post.figures(waves)
    assert result["dead_rail_errors"] == 1 and result["flag_errors"] == 1


def test_live_rail_in_the_dead_cycles_fails():
    waves = synthetic(GOOD)
    waves["vmon"][waves["time"] < EDGE0 + 2 * PERIOD] = 1.0
    with pytest.raises(WaveError):
        staircase_post.figures(waves)


def test_run_ending_before_the_last_read_fails():
    waves = synthetic(GOOD)
    keep = waves["time"] < waves["time"][-1] - 2e-9
    with pytest.raises(WaveError):
        staircase_post.figures({name: trace[keep] for name, trace in waves.items()})
