import numpy as np
import pytest

import spice
import transfer
from test_spice import deck_points
from waves import WaveError

WINDOW = 4.0e-9
# half the last bracket of the aperture bisection
RESOLUTION = (transfer.LATEST - transfer.EARLIEST) / 2 ** (transfer.BISECTION_STEPS + 1)


def stage_delay(rail):
    return 65e-12 * (rail / (rail - 0.45)) ** 1.3 / (1.0 / 0.55) ** 1.3


def synthetic_delays(rails, taps=127):
    return np.array([[k * stage_delay(rail) for k in range(1, taps + 1)] for rail in rails])


def exact_step(k):
    """Rail at which tap k meets the window, by bisection on the synthetic delay."""
    low, high = 0.5, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        if k * stage_delay(middle) > WINDOW:
            low = middle
        else:
            high = middle
    return middle


def test_codes_count_taps_inside_the_window():
    delays = synthetic_delays([1.0])
    assert transfer.codes(delays, WINDOW)[0] == int(WINDOW / stage_delay(1.0))


def test_step_voltages_follow_the_delay_law():
    delays = synthetic_delays(transfer.POINTS)
    voltages, missing = transfer.step_voltages(transfer.POINTS, delays, WINDOW)
    assert missing == 0
    found = [k for k in range(127) if not np.isnan(voltages[k])]
    assert found
    for k in found:
        assert voltages[k] == pytest.approx(exact_step(k + 1), abs=2e-3)


def test_step_widths_are_positive_and_scale():
    delays = synthetic_delays(transfer.POINTS)
    widths = transfer.step_widths(transfer.step_voltages(transfer.POINTS, delays, WINDOW)[0])
    assert np.all(widths > 0)
    # a window twice as long halves the code steps' width at the same rail, roughly
    wide = transfer.step_widths(transfer.step_voltages(transfer.POINTS, synthetic_delays(transfer.POINTS, 127), WINDOW / 2)[0])
    assert wide.max() > 1.6 * widths.max()


def test_missing_crossing_at_the_bracketing_point_is_counted():
    delays = synthetic_delays(transfer.POINTS)
    voltages, _ = transfer.step_voltages(transfer.POINTS, delays, WINDOW)
    tap = int(np.nanargmax(voltages))
    lower = int(np.searchsorted(transfer.POINTS, voltages[tap])) - 1
    delays[lower, tap] = np.nan
    assert transfer.step_voltages(transfer.POINTS, delays, WINDOW)[1] == 1


def test_tap_delays_from_waves():
    time = np.linspace(0, 7e-9, 7001)
    edge = spice.FIRST_EDGE
    glitch = (time > 0.2e-9) & (time < 0.4e-9)
    waves = {"time": time, "launch": np.where((time > edge + 1e-9) | glitch, 1.2, 0.0)}
    for k in range(1, 128):
        cross = edge + 1e-9 + k * 20e-12
        waves[f"n{k}"] = np.where(time > cross, 1.0, 0.0)
        waves[f"i{k}"] = np.where(time > cross, 0.0, 1.0)
    waves["n127"] = np.zeros_like(time)
    delays = transfer.tap_delays(waves, 1.2)
    assert delays[0] == pytest.approx(20e-12, abs=2e-12)
    assert delays[99] == pytest.approx(2000e-12, abs=2e-12)
    assert np.isnan(delays[126])


def test_window_needs_a_launch():
    time = np.linspace(0, 5e-9, 101)
    waves = {"time": time, "launch": np.zeros_like(time)}
    waves.update({f"strobe{k}": np.where(time > 4e-9, 1.2, 0.0) for k in range(1, 129)})
    with pytest.raises(WaveError):
        transfer.window(transfer.leaf_offsets(waves, 1.2))


def test_window_of_a_strobe_ahead_of_the_launch_is_negative():
    time = np.linspace(0, 8e-9, 8001)
    edge = spice.FIRST_EDGE
    waves = {"time": time, "launch": np.where(time > edge + 0.35e-9, 1.2, 0.0)}
    waves.update({f"strobe{k}": np.where(time > edge + 0.25e-9, 1.2, 0.0) for k in range(1, 129)})
    window, _ = transfer.window(transfer.leaf_offsets(waves, 1.2))
    assert window == pytest.approx(-0.1e-9, abs=2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_window_and_skew(order):
    time = np.linspace(0, 8e-9, 8001)
    edge = spice.FIRST_EDGE
    glitch = (time > 0.2e-9) & (time < 0.4e-9)
    waves = {"time": time, "launch": np.where((time > edge + 0.35e-9) | glitch, 1.2, 0.0)}
    offsets = np.linspace(0, 8e-12, 128)[::order]
    for k in range(1, 129):
        waves[f"strobe{k}"] = np.where((time > edge + 4.35e-9 + offsets[k - 1]) | glitch, 1.2, 0.0)
    window, skew = transfer.window(transfer.leaf_offsets(waves, 1.2))
    assert window == pytest.approx(4.004e-9, abs=2e-12)
    assert skew == pytest.approx(8e-12, abs=2e-12)


@pytest.mark.parametrize("rail, name", [(0.85, "0v85"), (0.875, "0v875"), (1.0, "1v00"), (1.20, "1v20")])
def test_rail_names(rail, name):
    assert transfer.rail_name(rail) == name


def test_points_cover_the_compared_rails():
    assert len(transfer.POINTS) == 9
    assert transfer.POINTS[0] == 0.85 and transfer.POINTS[-1] == 1.20
    for rail in transfer.CORE_POINTS:
        assert np.min(np.abs(transfer.POINTS - rail)) < 1e-9


def test_codes_with_a_window_for_each_point():
    delays = synthetic_delays([1.0, 1.0])
    found = transfer.codes(delays, [WINDOW, WINDOW + 10 * stage_delay(1.0)])
    assert found[1] - found[0] == 10


def test_step_voltages_with_a_window_for_each_point():
    rails = transfer.POINTS
    windows = WINDOW + 0.2e-9 * (1.2 - rails)

    def exact(k):
        low, high = 0.5, 3.0
        for _ in range(100):
            middle = (low + high) / 2
            if k * stage_delay(middle) > WINDOW + 0.2e-9 * (1.2 - middle):
                low = middle
            else:
                high = middle
        return middle

    voltages, missing = transfer.step_voltages(rails, synthetic_delays(rails), windows)
    assert missing == 0
    found = [k for k in range(127) if not np.isnan(voltages[k])]
    assert len(found) > 20
    for k in found:
        assert voltages[k] == pytest.approx(exact(k + 1), abs=2e-3)
    # against the fixed window, a window that grows towards the low rail moves every step down
    fixed = transfer.step_voltages(rails, synthetic_delays(rails), WINDOW)[0]
    assert np.nanmax(voltages[found] - fixed[found]) < 0


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def core_waves(leaf_starts, high=1.2):
    time = np.linspace(0, 8e-9, 8001)
    edge = spice.FIRST_EDGE
    waves = {"time": time, "launch": np.where(time > edge + 0.35e-9, high, 0.0)}
    for k, start in enumerate(leaf_starts, 1):
        waves[f"strobe{k}"] = ramp(time, start, 60e-12, 0.0, high)
    return waves


@pytest.mark.parametrize("order", [1, -1])
def test_leaf_edge_is_the_median_leaf(order):
    starts = spice.FIRST_EDGE + 4.3e-9 + np.linspace(0, 12.7e-12, 128)[::order]
    time, value = transfer.leaf_edge(core_waves(starts), 1.2)
    assert time[0] == pytest.approx(-transfer.EDGE_BEFORE)
    assert time[-1] == pytest.approx(transfer.EDGE_AFTER)
    assert np.interp(0.0, time, value) == pytest.approx(0.6, abs=1e-3)
    # a ramp of 60 ps takes 30 ps from its foot to its middle
    assert np.interp(-30e-12, time, value) == pytest.approx(0.0, abs=0.01)
    waves = core_waves(starts)
    median = int(np.argsort(starts)[64])
    assert np.interp(0.0, time, value) == pytest.approx(np.interp(starts[median] + 30e-12, waves["time"], waves[f"strobe{median + 1}"]), abs=1e-3)


def test_leaf_edge_needs_a_whole_rise():
    waves = core_waves(np.full(128, spice.FIRST_EDGE + 5.7e-9))
    for k in range(1, 129):
        waves[f"strobe{k}"] = np.minimum(waves[f"strobe{k}"], 1.0)
    with pytest.raises(WaveError):
        transfer.leaf_edge(waves, 1.2)


def test_leaf_edge_past_the_run_fails():
    with pytest.raises(WaveError):
        transfer.leaf_edge(core_waves(np.full(128, 7.7e-9)), 1.2)


def launch_waves(rail=0.9, swap=False):
    time = np.linspace(0, 8e-9, 8001)
    edge = spice.FIRST_EDGE
    waves = {"time": time, "launch": np.where(time > edge + 0.35e-9, 1.2, 0.0)}
    for k in range(1, 128):
        fall = edge + 0.35e-9 + k * 40e-12
        falling = ramp(time, fall, 40e-12, rail, 0.0)
        rising = ramp(time, fall + 20e-12, 80e-12, 0.0, rail)
        waves[f"n{k}"], waves[f"i{k}"] = (falling, rising) if swap else (rising, falling)
    return waves


def test_tap_edge_is_centred_on_the_crossing():
    time, rising, falling = transfer.tap_edge(launch_waves(), 1.2, 30)
    crossing = np.interp(0.0, time, rising - falling)
    assert crossing == pytest.approx(0.0, abs=1e-3)
    # i falls in 40 ps from 20 ps before n starts to rise in 80 ps, so they cross 13.3 ps after n starts
    assert np.interp(-13.33e-12, time, rising) == pytest.approx(0.0, abs=2e-3)
    assert rising[0] == pytest.approx(0.0) and falling[0] == pytest.approx(0.9)
    assert rising[-1] == pytest.approx(0.9) and falling[-1] == pytest.approx(0.0)


def test_swapped_tap_fails():
    with pytest.raises(WaveError):
        transfer.tap_edge(launch_waves(swap=True), 1.2, 30)


def test_tap_without_a_crossing_fails():
    waves = launch_waves()
    waves["n30"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        transfer.tap_edge(waves, 1.2, 30)


def test_boundary_tap():
    delays = np.arange(1, 128) * 50e-12
    assert transfer.boundary_tap(delays, 1.01e-9) == 21
    assert transfer.boundary_tap(delays, 10e-9) == 127
    delays[20:] = np.nan
    with pytest.raises(WaveError):
        transfer.boundary_tap(delays, 1.01e-9)


def aperture_waves(before, after, end=5.1e-9):
    time = np.linspace(0, end, 5101)
    second = spice.APERTURE_STROBES[1]
    q = np.where(time < second + 0.1e-9, before, after)
    return {"time": time, "q": q, "strobe": np.zeros_like(time), "n": q, "i": q}


def test_decision_reads_the_second_strobe():
    assert transfer.decision(aperture_waves(0.0, 1.2), 1.2) is True
    assert transfer.decision(aperture_waves(0.0, 0.0), 1.2) is False


def test_decision_needs_q_set_low_and_a_long_enough_run():
    with pytest.raises(WaveError):
        transfer.decision(aperture_waves(1.2, 1.2), 1.2)
    with pytest.raises(WaveError):
        transfer.decision(aperture_waves(0.0, 1.2, end=4.5e-9), 1.2)


@pytest.mark.parametrize("threshold", [153e-12, -42e-12])
def test_bisection_finds_the_turn(threshold):
    calls = []

    def decide(crossing):
        calls.append(crossing)
        return crossing < threshold

    found = transfer.bisect(decide, transfer.EARLIEST, transfer.LATEST, transfer.BISECTION_STEPS)
    assert found == pytest.approx(threshold, abs=RESOLUTION)
    assert len(calls) == transfer.BISECTION_STEPS + 2


def test_bisection_with_the_decision_reversed_fails():
    with pytest.raises(WaveError):
        transfer.bisect(lambda crossing: crossing > 150e-12, -0.5e-9, 1.0e-9, 11)
    with pytest.raises(WaveError):
        transfer.bisect(lambda crossing: True, -0.5e-9, 1.0e-9, 11)


def test_aperture(tmp_path, monkeypatch):
    """A flip-flop that registers a tap crossing up to 150 ps after the strobe."""
    strobe = transfer.leaf_edge(core_waves(np.full(128, spice.FIRST_EDGE + 4.3e-9)), 1.2)
    tap = transfer.tap_edge(launch_waves(), 1.2, 30)

    def run(folder, name, text):
        n_time, n_value = deck_points(text, "n")
        i_time, i_value = deck_points(text, "i")
        time = np.linspace(0, 5.1e-9, 5101)
        difference = np.interp(time, n_time, n_value) - np.interp(time, i_time, i_value)
        crossing = transfer.crossings(time, difference, 0.0)[-1] - spice.APERTURE_STROBES[1]
        strobe_time, strobe_value = deck_points(text, "strobe")
        assert transfer.crossings(strobe_time, strobe_value, 0.6) == pytest.approx(spice.APERTURE_STROBES, abs=1e-13)
        waves = aperture_waves(0.0, 1.2 if crossing < 150e-12 else 0.0)
        columns = [waves["time"]]
        for key in ("q", "strobe", "n", "i"):
            columns += [waves["time"], waves[key]]
        np.savetxt(folder / f"{name}.txt", np.column_stack(columns[1:]))
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    found = transfer.aperture(tmp_path / "aperture", "* header\n", "cells.spice", strobe, tap, 1.2)
    assert found == pytest.approx(150e-12, abs=RESOLUTION)


def test_effective_windows_add_the_aperture_to_the_mean_leaf_window():
    measured = transfer.Measured(delays=None, apertures=np.array([90e-12, 50e-12]), windows=np.array([4.00e-9, 4.02e-9]),
                                 skews=None, core_codes=None)
    assert transfer.effective_windows(measured) == pytest.approx([4.10e-9, 4.06e-9], abs=1e-15)


def test_measure_runs_every_deck_and_finds_the_aperture(tmp_path, monkeypatch):
    """Synthetic runs: taps cross every stage_delay(rail), leaves rise 4.0 ns after the launch and the
    flip-flops register a tap crossing up to 50 ps after their leaf."""
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.param vmon=1.0\n")
    launch_at = spice.FIRST_EDGE + 0.35e-9
    leaf_at = launch_at + 4.0e-9
    late = 50e-12

    def write(path, time, columns):
        np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.6e")

    def run(folder, name, text):
        rail = float(text.split(".param vmon=")[1].split()[0])
        time = np.arange(0, 8.5e-9, 5e-12)
        launch = ramp(time, launch_at - 20e-12, 40e-12, 0.0, 1.2)
        crossing = launch_at + np.arange(1, 128) * stage_delay(rail)
        if name == "cycle":
            strobes = [ramp(time, leaf_at - 30e-12, 60e-12, 0.0, 1.2)] * 128
            passed = crossing < leaf_at + late
            q = [ramp(time, leaf_at + 0.3e-9, 50e-12, 0.0, 1.2 if bit else 0.0) for bit in passed]
            clock = ramp(time, spice.FIRST_EDGE + 0.2e-9, 40e-12, 0.0, 1.2)
            write(folder / "cycle.txt", time, [launch, clock] + strobes + q)
        elif name == "launch":
            columns = [launch]
            for at in crossing:
                columns += [ramp(time, at - 10e-12, 20e-12, rail, 0.0), ramp(time, at - 10e-12, 20e-12, 0.0, rail)]
            write(folder / "launch.txt", time, columns)
        else:
            n_time, n_value = deck_points(text, "n")
            i_time, i_value = deck_points(text, "i")
            grid = np.linspace(0, 5.1e-9, 5101)
            difference = np.interp(grid, n_time, n_value) - np.interp(grid, i_time, i_value)
            tap_cross = transfer.crossings(grid, difference, 0.0)[-1] - spice.APERTURE_STROBES[1]
            waves = aperture_waves(0.0, 1.2 if tap_cross < late else 0.0)
            write(folder / f"{name}.txt", waves["time"], [waves[key] for key in ("q", "strobe", "n", "i")])
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    rails = [0.9, 1.1]
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt saff inp inn strobe q vdd vss\n.ends saff\n")
    measured = transfer.measure(tmp_path, header, str(cells), 1.2, rails=rails, core_rails=[1.1, 0.9],
                                aperture_rails=rails)
    assert measured.apertures == pytest.approx([late, late], abs=1.5e-12)
    assert measured.windows == pytest.approx([4.0e-9, 4.0e-9], abs=1e-12)
    assert measured.delays[0][9] == pytest.approx(10 * stage_delay(0.9), abs=1e-12)
    found = transfer.codes(measured.delays, transfer.effective_windows(measured))
    assert list(found) == [measured.core_codes[0.9], measured.core_codes[1.1]]
    assert list(found) == [int((4.0e-9 + late) / stage_delay(rail)) for rail in rails]


@pytest.mark.parametrize("core_codes", [{0.85: 40, 1.20: 91}, {1.20: 91, 0.85: 40}, {0.85: 36, 1.20: 95}])
def test_core_difference_picks_the_largest_in_either_order(core_codes):
    found = np.array([38, 42, 46, 54, 62, 70, 78, 86, 94])
    expected = max(abs(38 - core_codes[0.85]), abs(94 - core_codes[1.20]))
    assert transfer.core_difference(transfer.POINTS, found, core_codes) == expected
    assert expected in (2, 3)


@pytest.mark.parametrize("core_codes", [{0.86: 40}, {}])
def test_core_difference_needs_a_rail_point(core_codes):
    with pytest.raises(ValueError):
        transfer.core_difference(transfer.POINTS, np.arange(9), core_codes)


def test_stage_delay_is_the_median_step():
    delays = np.array([70e-12, 140e-12, 210e-12, 400e-12, 470e-12, np.nan])
    assert transfer.stage_delay(delays) == pytest.approx(70e-12)


def test_stage_delay_needs_two_crossings():
    with pytest.raises(WaveError):
        transfer.stage_delay([70e-12, np.nan, np.nan])


@pytest.mark.parametrize("order", [1, -1])
def test_apertures_interpolate_in_stage_delay(order):
    stages = np.array([100e-12, 80e-12, 60e-12, 40e-12])[::order]
    apertures = np.array([90e-12, np.nan, np.nan, 50e-12])[::order]
    found = transfer.interpolate_apertures(stages, apertures)
    expected = np.array([90e-12, 90e-12 - 40e-12 / 3, 90e-12 - 80e-12 / 3, 50e-12])[::order]
    assert found == pytest.approx(expected, abs=1e-15)


def test_apertures_outside_the_bisected_range_fail():
    with pytest.raises(WaveError):
        transfer.interpolate_apertures([100e-12, 80e-12, 120e-12], [90e-12, 70e-12, np.nan])


def test_apertures_need_two_bisections():
    with pytest.raises(WaveError):
        transfer.interpolate_apertures([100e-12, 80e-12], [90e-12, np.nan])


def test_aperture_points_are_rail_points():
    for rail in transfer.APERTURE_POINTS:
        assert np.min(np.abs(transfer.POINTS - rail)) < 1e-9


def test_latest_leaf_counts_from_clk_logic():
    time = np.linspace(0, 8e-9, 1601)
    waves = {"time": time, "launch": np.where(time > spice.FIRST_EDGE + 0.3e-9, 1.2, 0.0),
             "clk_logic": np.where(time > spice.FIRST_EDGE + 0.1e-9, 1.2, 0.0)}
    for k in range(1, 129):
        waves[f"strobe{k}"] = np.where(time > spice.FIRST_EDGE + 4.2e-9 + k * 1e-12, 1.2, 0.0)
    assert transfer.latest_leaf(waves, 1.2) == pytest.approx(4.1e-9 + 128e-12, abs=1e-11)


def test_latest_leaf_needs_clk_logic():
    time = np.linspace(0, 8e-9, 1601)
    waves = {"time": time, "launch": np.where(time > spice.FIRST_EDGE + 0.3e-9, 1.2, 0.0), "clk_logic": np.zeros(time.size)}
    for k in range(1, 129):
        waves[f"strobe{k}"] = np.where(time > spice.FIRST_EDGE + 4.2e-9, 1.2, 0.0)
    with pytest.raises(WaveError):
        transfer.latest_leaf(waves, 1.2)
