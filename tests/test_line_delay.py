import numpy as np
import pytest

import line_delay
from waves import WaveError

STAGE = 65e-12


def taps_with_stage(stretched=None, factor=1.0):
    """Crossing times of 127 taps, every stage 65 ps but one."""
    stages = np.full(127, STAGE)
    if stretched is not None:
        stages[stretched - 1] *= factor
    return np.cumsum(stages)


def test_even_line_has_no_spread():
    figures = line_delay.uniformity(line_delay.stage_delays(taps_with_stage()))
    assert figures["mean"] == pytest.approx(STAGE)
    assert figures["widest_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["narrowest_pct"] == pytest.approx(0, abs=1e-9)


def test_slow_turn_stage_is_the_widest():
    stages = line_delay.stage_delays(taps_with_stage(65, 1.2))
    figures = line_delay.uniformity(stages)
    assert figures["widest_stage"] == 65
    assert figures["widest"] == pytest.approx(1.2 * STAGE)
    mean = (125 * STAGE + 1.2 * STAGE) / 126
    assert figures["widest_pct"] == pytest.approx(100 * (1.2 * STAGE / mean - 1))
    assert stages[line_delay.TURN_STAGE - 2] == pytest.approx(1.2 * STAGE)


def test_widest_and_narrowest_in_both_orders():
    early = line_delay.uniformity(line_delay.stage_delays(taps_with_stage(10, 1.3) + taps_with_stage(100, 0.8) - taps_with_stage()))
    late = line_delay.uniformity(line_delay.stage_delays(taps_with_stage(10, 0.8) + taps_with_stage(100, 1.3) - taps_with_stage()))
    assert (early["widest_stage"], early["narrowest_stage"]) == (10, 100)
    assert (late["widest_stage"], late["narrowest_stage"]) == (100, 10)
    assert early["widest_pct"] == pytest.approx(late["widest_pct"])


def test_tap_that_never_crossed_fails():
    delays = taps_with_stage()
    delays[40] = np.nan
    with pytest.raises(WaveError, match="tap 41"):
        line_delay.stage_delays(delays)


def test_short_or_reversed_input_fails():
    with pytest.raises(WaveError):
        line_delay.stage_delays(taps_with_stage()[:100])
    with pytest.raises(WaveError):
        line_delay.stage_delays(taps_with_stage()[::-1])
