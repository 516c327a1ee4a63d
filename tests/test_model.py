import numpy as np
import pytest

import equations
import model_bench
from waves import WaveError

TAU0, VT, ALPHA = 31e-12, 0.42, 1.35


def parameters(**changes):
    values = dict(tau0=TAU0, vt=VT, alpha=ALPHA, first_offset=0.0, first_slope=1.0, turn_ratio=0.0,
                  window=4.0e-9, leaf_offsets=np.zeros(128), aperture_offset=0.0, aperture_slope=0.0)
    values.update(changes)
    return equations.Parameters(**values)


def test_stage_delay_known_answer():
    assert equations.stage_delay(1.0, 10e-12, 0.4, 1.3) == pytest.approx(10e-12 / 0.6 ** 1.3, rel=1e-12)


def test_stage_delay_below_threshold_fails():
    with pytest.raises(ValueError):
        equations.stage_delay(0.3, 10e-12, 0.4, 1.3)


@pytest.mark.parametrize("rails", [[0.80, 1.00, 1.20], [0.80, 0.90, 1.00, 1.10, 1.20]])
def test_fit_recovers_the_law(rails):
    delays = equations.stage_delay(rails, TAU0, VT, ALPHA)
    tau0, vt, alpha = equations.fit_stage_delay(rails, delays)
    assert vt == pytest.approx(VT, abs=1e-3)
    assert alpha == pytest.approx(ALPHA, rel=0.01)
    assert tau0 == pytest.approx(TAU0, rel=0.02)


def test_fit_of_slower_delays_gives_slower_law():
    rails = [0.80, 1.00, 1.20]
    fast = equations.fit_stage_delay(rails, equations.stage_delay(rails, TAU0, VT, ALPHA))
    slow = equations.fit_stage_delay(rails, 2 * equations.stage_delay(rails, TAU0, VT, ALPHA))
    assert equations.stage_delay(1.0, *slow) == pytest.approx(2 * equations.stage_delay(1.0, *fast), rel=1e-3)


@pytest.mark.parametrize("rails, delays", [
    ([0.8, 1.0], [100e-12, 70e-12]),
    ([0.8, 1.0, 1.2], [100e-12, np.nan, 50e-12]),
    ([0.8, 1.0, 1.2], [100e-12, -70e-12, 50e-12]),
    ([0.8, 1.0, 1.2], [100e-12, 70e-12]),
])
def test_fit_refuses_garbled_delays(rails, delays):
    with pytest.raises(ValueError):
        equations.fit_stage_delay(rails, delays)


def synthetic_line(first, tau, turn, crossed):
    taps = np.arange(1, 128)
    delays = first + (taps - 1) * tau + np.where(taps >= equations.TURN_TAP, turn, 0.0)
    delays[crossed:] = np.nan
    return delays


def test_line_fit_known_answer():
    first, tau, turn = equations.line_fit(synthetic_line(90e-12, 60e-12, 2e-12, 100))
    assert first == pytest.approx(90e-12, abs=1e-15)
    assert tau == pytest.approx(60e-12, rel=1e-9)
    assert turn == pytest.approx(2e-12, abs=1e-15)


def test_line_fit_without_the_turn():
    first, tau, turn = equations.line_fit(synthetic_line(90e-12, 60e-12, 2e-12, 40))
    assert tau == pytest.approx(60e-12, rel=1e-9)
    assert np.isnan(turn)


def test_line_fit_needs_taps():
    with pytest.raises(ValueError):
        equations.line_fit(synthetic_line(90e-12, 60e-12, 0.0, 3))


def test_code_counts_taps_inside_the_window():
    model = parameters()
    tau = model.tau(1.0)
    assert model.code(1.0) == int(4.0e-9 // tau)


def test_code_saturates():
    assert parameters(window=40e-9).code(1.0) == 127


def test_code_rises_with_rail():
    model = parameters()
    assert model.code(0.85) < model.code(1.0) < model.code(1.2)


@pytest.mark.parametrize("change, direction", [
    (dict(aperture_offset=200e-12), 1),
    (dict(aperture_offset=-200e-12), -1),
    (dict(leaf_offsets=np.full(128, 200e-12)), 1),
    (dict(first_offset=200e-12), -1),
    (dict(turn_ratio=3.0), -1),
])
def test_code_moves_the_right_way(change, direction):
    # at 1.20 V the code is past the turn
    base = parameters().code(1.2)
    moved = parameters(**change).code(1.2)
    assert np.sign(moved - base) == direction
    if "turn_ratio" not in change:
        assert abs(moved - base) == pytest.approx(200e-12 / parameters().tau(1.2), abs=1.0)


def test_widest_step_follows_the_law():
    model = parameters()
    width = model.widest_step(0.80, 1.00)
    # dV = 1 / (code d ln(1/tau) / dV), widest at one end of the range
    ends = []
    for rail in (0.80, 1.00):
        code = 4.0e-9 / model.tau(rail)
        ends.append(1 / (code * (ALPHA / (rail - VT) - 1 / rail)))
    assert width == pytest.approx(max(ends), rel=0.05)


def test_widest_step_needs_a_step():
    with pytest.raises(ValueError):
        parameters(window=40e-9).widest_step(0.80, 1.00)


def test_duty_sensitivity_known_answer():
    model = parameters(tau0=80e-12, vt=0.0, alpha=1.0)
    assert model.duty_sensitivity(1.0) == pytest.approx(1.0)


def test_code_sigma_known_answer():
    assert equations.code_sigma(64, 1e-12, 64e-12) == pytest.approx(0.125)
    assert equations.code_sigma(0, 1e-12, 64e-12, 6.4e-12) == pytest.approx(0.1)


@pytest.mark.parametrize("model, transistors, expected", [
    ({0.8: 30, 1.2: 90}, {0.8: 32, 1.2: 89}, 2),
    ({0.8: 32, 1.2: 89}, {0.8: 30, 1.2: 90}, 2),
    ({0.8: 30, 1.2: 90}, {0.8: 31, 1.2: 93}, 3),
])
def test_worst_error_picks_the_largest(model, transistors, expected):
    assert equations.worst_error(model, transistors) == expected


@pytest.mark.parametrize("model, transistors", [({}, {}), ({0.8: 30}, {0.85: 30})])
def test_worst_error_needs_the_same_rails(model, transistors):
    with pytest.raises(ValueError):
        equations.worst_error(model, transistors)


def test_edge_slope_known_answer():
    time = np.linspace(0, 100e-12, 101)
    value = 1.0 - time / 50e-12
    assert model_bench.edge_slope(time, value, 0.5, 0.0) == pytest.approx(2e10, rel=1e-6)


def test_edge_slope_takes_the_edge_after_the_given_time():
    time = np.linspace(0, 400e-12, 401)
    # a slow fall through 0.5 V at 100 ps, then a fast one at 300 ps
    value = np.interp(time, [0, 50e-12, 150e-12, 200e-12, 290e-12, 310e-12],
                      [1.0, 1.0, 0.0, 1.0, 1.0, 0.0])
    assert model_bench.edge_slope(time, value, 0.5, 0.0) == pytest.approx(1e10, rel=1e-3)
    assert model_bench.edge_slope(time, value, 0.5, 250e-12) == pytest.approx(5e10, rel=1e-3)


def test_edge_slope_without_an_edge_fails():
    time = np.linspace(0, 100e-12, 101)
    with pytest.raises(WaveError):
        model_bench.edge_slope(time, np.ones_like(time), 0.5, 0.0)


def test_stage_text_is_the_line_stage():
    text = model_bench.stage_text()
    assert text.startswith(".subckt line_stage") and text.rstrip().endswith(".ends line_stage")
