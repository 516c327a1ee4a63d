"""Transfer of the monitored rail to the code, from each tap's crossing time at nine rail points and the flip-flops' aperture."""

import itertools
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice
from separation import cycle_code
from waves import WaveError, crossings, first_after, read_wrdata, sample

POINTS = np.array([0.85, 0.875, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20])
# One whole-core cycle gives the leaf edge of every aperture run and a code to compare with. The
# model testbench compares whole-core codes at the five staircase levels.
CORE_POINTS = [1.05]
# The aperture is bisected at these points and interpolated in stage delay at the others, because it
# follows the tap's slew, which follows the stage delay.
APERTURE_POINTS = [0.85, 1.00, 1.20]
WIDEST_AT = 1.00
# the slow corner's strobe leaf rises near 4.5 ns after the clock edge, and its decisions are read 1 ns later
CYCLE_STOP = spice.FIRST_EDGE + 5.7e-9
# Long enough for every tap whose step lies in the range to cross at the lower bracketing point: the
# stage delay changes by under 20% between neighbouring rail points, and the window is about 4 ns.
LAUNCH_STOP = spice.FIRST_EDGE + 5.5e-9

# recorded edges, from their 50% crossing
EDGE_BEFORE = 0.4e-9
EDGE_AFTER = 0.6e-9

# tap crossing after the strobe leaf's 50% crossing, bracketing the flip-flop's aperture
EARLIEST = -0.5e-9
LATEST = 1.0e-9
# 9 halvings of the 1.5 ns bracket resolve the aperture to 3 ps, under a tenth of the fastest stage
BISECTION_STEPS = 9


def rail_name(rail):
    """0.85 -> 0v85, 0.875 -> 0v875, 1.0 -> 1v00."""
    text = f"{rail:.3f}"
    if text.endswith("0"):
        text = text[:-1]
    return text.replace(".", "v")


def tap_delays(waves, high):
    """Launch to the crossing of n[k] over i[k], for every tap; nan where it never crossed."""
    launch = spice.launch_time(waves, high)
    delays = np.full(spice.TAPS, np.nan)
    for k in range(1, spice.TAPS + 1):
        passed = first_after(crossings(waves["time"], waves[f"n{k}"] - waves[f"i{k}"], 0.0), launch)
        if passed is not None:
            delays[k - 1] = passed - launch
    return delays


def leaf_crossings(waves, high):
    """The launch and each strobe leaf's rising 50% crossing after the clock edge; a leaf may lead the launch."""
    launch = spice.launch_time(waves, high)
    leaves = []
    for k in range(1, 129):
        rising = first_after(crossings(waves["time"], waves[f"strobe{k}"], high / 2), spice.FIRST_EDGE)
        if rising is None:
            raise WaveError(f"strobe leaf {k} never rose after the clock edge")
        leaves.append(rising)
    return launch, np.array(leaves)


def leaf_offsets(waves, high):
    """Each strobe leaf's rising crossing after the launch at the line."""
    launch, leaves = leaf_crossings(waves, high)
    return leaves - launch


def window(offsets):
    """Launch to the mean strobe leaf, and the leaf skew, from each leaf's offset after the launch."""
    return float(np.mean(offsets)), float(np.ptp(offsets))


def core_cycle(folder, header_path, netlist, rail, high, numerics=None):
    """One whole-core cycle at the rail: its code, each leaf's crossing after the launch, the median leaf's edge and
    the latest leaf's rise after clk_logic."""
    root = Path(__file__).resolve().parents[1]
    probes = ["launch", "clk_logic"] + spice.names("strobe", 128) + spice.names("q")
    run = Path(folder) / f"core_{rail_name(rail)}"
    run.mkdir(exist_ok=True)
    text = spice.cycle_deck(spice.header(header_path, vmon=rail), netlist, root, probes, CYCLE_STOP, numerics=numerics)
    spice.run(run, "cycle", text)
    waves = read_wrdata(run / "cycle.txt", probes)
    return cycle_code(waves, high), leaf_offsets(waves, high), leaf_edge(waves, high), latest_leaf(waves, high)


def latest_leaf(waves, high):
    """The latest strobe leaf's rise after the rise of clk_logic, which with the bank's decision time gives the
    logic's q arrival."""
    _, leaves = leaf_crossings(waves, high)
    clock = first_after(crossings(waves["time"], waves["clk_logic"], high / 2), spice.FIRST_EDGE)
    if clock is None:
        raise WaveError("clk_logic never rose after the clock edge")
    return float(np.max(leaves)) - clock


def one_of(rail, rails):
    return bool(np.any(np.abs(np.asarray(rails, dtype=float) - rail) < 1e-9))


def segment(time, traces, centre):
    """The traces from EDGE_BEFORE before centre to EDGE_AFTER after it, on the run's own time points."""
    start, end = centre - EDGE_BEFORE, centre + EDGE_AFTER
    if start < time[0] or end > time[-1]:
        raise WaveError(f"the run does not cover {start:.4e} to {end:.4e} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return (grid - centre,) + tuple(np.interp(grid, time, trace) for trace in traces)


def leaf_edge(waves, high):
    """Rising edge of the median strobe leaf, as (time from its 50% crossing, value)."""
    _, leaves = leaf_crossings(waves, high)
    median = int(np.argsort(leaves)[len(leaves) // 2])
    edge = segment(waves["time"], [waves[f"strobe{median + 1}"]], leaves[median])
    if edge[1][0] > 0.1 * high or edge[1][-1] < 0.9 * high:
        raise WaveError(f"strobe leaf {median + 1} does not rise from low to high around its crossing")
    return edge


def tap_edge(waves, high, tap):
    """Edge of the given tap, as (time from the crossing of n over i, n, i)."""
    launch = spice.launch_time(waves, high)
    rising, falling = waves[f"n{tap}"], waves[f"i{tap}"]
    passed = first_after(crossings(waves["time"], rising - falling, 0.0), launch)
    if passed is None:
        raise WaveError(f"tap {tap} never crossed after the launch")
    edge = segment(waves["time"], [rising, falling], passed)
    if edge[1][0] >= edge[2][0] or edge[1][-1] <= edge[2][-1]:
        raise WaveError(f"tap {tap} does not pass from n below i to n above i around its crossing")
    return edge


def boundary_tap(delays, window_s):
    """The first tap that has not crossed inside the window, or the last tap."""
    inside = np.nan_to_num(delays, nan=np.inf) < window_s
    tap = min(int(np.sum(inside)) + 1, spice.TAPS)
    if np.isnan(delays[tap - 1]):
        raise WaveError(f"tap {tap}, at the window's edge, has no crossing to replay")
    return tap


def decision(waves, high):
    """Whether the flip-flop registered the tap as passed at the second strobe; the first must have set q low."""
    second = spice.APERTURE_STROBES[1]
    read = second + spice.APERTURE_READ
    if waves["time"][-1] < read:
        raise WaveError("the aperture run ends before its decision is read")
    if sample(waves["time"], waves["q"], second - 0.2e-9) > high / 2:
        raise WaveError("q did not fall on the first strobe of the aperture run")
    return bool(sample(waves["time"], waves["q"], read) > high / 2)


def bisect(decide, early, late, steps):
    """Crossing time between early, registered as passed, and late, registered as not passed."""
    if not decide(early):
        raise WaveError(f"a tap crossing {early * 1e12:.0f} ps after the strobe leaf is not registered as passed")
    if decide(late):
        raise WaveError(f"a tap crossing {late * 1e12:.0f} ps after the strobe leaf is registered as passed")
    for _ in range(steps):
        middle = (early + late) / 2
        if decide(middle):
            early = middle
        else:
            late = middle
    return (early + late) / 2


def aperture(folder, header_text, netlist, strobe, tap, high):
    """Latest tap crossing after the strobe leaf's 50% crossing that the flip-flop still registers as passed."""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    steps = itertools.count(1)

    def decide(crossing):
        name = f"step{next(steps)}"
        spice.run(folder, name, spice.aperture_deck(header_text, netlist, strobe, tap, crossing, f"{name}.txt"))
        return decision(read_wrdata(folder / f"{name}.txt", ["q", "strobe", "n", "i"]), high)

    return bisect(decide, EARLIEST, LATEST, BISECTION_STEPS)


def stage_delay(delays):
    """Median step between neighbouring taps' crossing times."""
    steps = np.diff(np.asarray(delays, dtype=float))
    steps = steps[np.isfinite(steps)]
    if steps.size == 0:
        raise WaveError("no two neighbouring taps crossed")
    return float(np.median(steps))


def interpolate_apertures(stages, apertures):
    """Each point's aperture, linear in stage delay between the points where it was bisected (nan elsewhere)."""
    stages = np.asarray(stages, dtype=float)
    apertures = np.asarray(apertures, dtype=float)
    known = np.isfinite(apertures)
    if np.sum(known) < 2:
        raise WaveError("the aperture needs bisecting at two or more points")
    order = np.argsort(stages[known])
    inside = (stages >= stages[known].min()) & (stages <= stages[known].max())
    if not np.all(inside | known):
        raise WaveError("a point's stage delay lies outside those where the aperture was bisected")
    return np.where(known, apertures, np.interp(stages, stages[known][order], apertures[known][order]))


def codes(delays, window_s):
    """Taps crossed inside the window at each rail point; the window is one for all or one for each point."""
    delays = np.nan_to_num(np.asarray(delays, dtype=float), nan=np.inf)
    windows = np.broadcast_to(np.asarray(window_s, dtype=float), delays.shape[:1])
    return np.array([int(np.sum(row < limit)) for row, limit in zip(delays, windows)])


def step_voltages(rails, delays, window_s):
    """Rail at which each tap's crossing meets the window, from log delay over window interpolated in the rail.

    The window is one for all rail points or one for each. Returns the voltages (nan where the tap does not
    cross the window inside the range) and the number of taps whose bracketing rail point has no crossing."""
    rails = np.asarray(rails, dtype=float)
    delays = np.asarray(delays, dtype=float)
    windows = np.broadcast_to(np.asarray(window_s, dtype=float), rails.shape)
    voltages = np.full(delays.shape[1], np.nan)
    missing = 0
    for k in range(delays.shape[1]):
        column = delays[:, k]
        for j in range(len(rails) - 1):
            slow, fast = column[j], column[j + 1]
            if not np.isnan(fast) and fast < windows[j + 1] and (np.isnan(slow) or slow >= windows[j]):
                if np.isnan(slow):
                    missing += 1
                    break
                above = np.log(slow) - np.log(windows[j])
                below = np.log(fast) - np.log(windows[j + 1])
                voltages[k] = rails[j] + above / (above - below) * (rails[j + 1] - rails[j])
                break
    return voltages, missing


def step_widths(voltages):
    """Width in volts of each whole code step inside the range: between a tap's step and the next one's."""
    widths = []
    for k in range(len(voltages) - 1):
        if not np.isnan(voltages[k]) and not np.isnan(voltages[k + 1]):
            widths.append(voltages[k + 1] - voltages[k])
    return np.array(widths)


Measured = namedtuple("Measured", "delays apertures windows skews core_codes")


def measure(folder, header_path, netlist, high, rails=POINTS, core_rails=CORE_POINTS, aperture_rails=APERTURE_POINTS):
    """Tap delays and flip-flop apertures at each rail, and the leaf window, skew and code of a whole-core cycle at each core rail.

    The aperture is bisected at the aperture rails and interpolated at the others. The leaf edge and the
    window that picks each point's boundary tap come from the first core rail."""
    folder = Path(folder)
    base = spice.header(header_path)
    launch_probes = ["launch"] + [name for k in range(1, spice.TAPS + 1) for name in (f"i{k}", f"n{k}")]

    def core(rail):
        code, offsets, strobe, _ = core_cycle(folder, header_path, netlist, rail, high)
        return code, window(offsets), strobe

    def point(rail, reference):
        run = folder / f"point_{rail_name(rail)}"
        run.mkdir(exist_ok=True)
        text = spice.launch_deck(spice.header(header_path, vmon=rail), netlist, launch_probes, 8e-9, LAUNCH_STOP)
        spice.run(run, "launch", text)
        waves = read_wrdata(run / "launch.txt", launch_probes)
        delays = tap_delays(waves, high)
        if not one_of(rail, aperture_rails):
            return delays, float("nan")
        _, (window_s, _), strobe = reference.result()
        tap = boundary_tap(delays, window_s)
        return delays, aperture(run / "aperture", base, netlist, strobe, tap_edge(waves, high, tap), high)

    # the cycle that every point waits on is queued first, so it always has a worker
    with ThreadPoolExecutor(spice.WORKERS) as pool:
        cores = [pool.submit(core, rail) for rail in core_rails]
        points = [pool.submit(point, rail, cores[0]) for rail in rails]
        cores = [job.result() for job in cores]
        points = [job.result() for job in points]

    delays = np.array([delays for delays, _ in points])
    return Measured(
        delays=delays,
        apertures=interpolate_apertures([stage_delay(row) for row in delays], [offset for _, offset in points]),
        windows=np.array([window_s for _, (window_s, _), _ in cores]),
        skews=np.array([skew for _, (_, skew), _ in cores]),
        core_codes={rail: code for rail, (code, _, _) in zip(core_rails, cores)})


def core_difference(rails, found, core_codes):
    """Largest absolute difference between the code at a rail point and the whole-core code at the same rail."""
    rails = np.asarray(rails, dtype=float)
    differences = []
    for rail, code in core_codes.items():
        matches = np.nonzero(np.abs(rails - rail) < 1e-9)[0]
        if matches.size != 1:
            raise ValueError(f"whole-core rail {rail} V is not one of the rail points")
        differences.append(abs(int(found[matches[0]]) - int(code)))
    if not differences:
        raise ValueError("no whole-core code to compare with")
    return max(differences)


def effective_windows(measured):
    """Launch to the instant at which the flip-flops sample, at each rail: the mean leaf window plus the aperture."""
    return float(np.mean(measured.windows)) + np.asarray(measured.apertures)


def main():
    try:
        high = float(spice.setting("VDD"))
        measured = measure(spice.setting("DIR"), spice.setting("HEADER"), spice.setting("NETLIST"), high)
        effective = effective_windows(measured)
        found = codes(measured.delays, effective)
        voltages, missing = step_voltages(POINTS, measured.delays, effective)
        widths = step_widths(voltages)
        middle = measured.delays[int(np.argmin(np.abs(POINTS - WIDEST_AT)))]
        stages = np.diff(middle[~np.isnan(middle)])
        if widths.size == 0 or stages.size == 0:
            raise WaveError("no whole code step or no stage delay inside the range")
        core_codes = measured.core_codes
        difference = core_difference(POINTS, found, core_codes)
    except (spice.SpiceError, WaveError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    print(f"window_ns = {np.mean(measured.windows) * 1e9:.4f}")
    print(f"window_spread_ps = {np.ptp(measured.windows) * 1e12:.2f}")
    print(f"leaf_skew_ps = {np.max(measured.skews) * 1e12:.2f}")
    for rail, offset, limit in zip(POINTS, measured.apertures, effective):
        bisected = "" if one_of(rail, APERTURE_POINTS) else "interpolated_"
        print(f"{bisected}aperture_{rail_name(rail)}_ps = {offset * 1e12:.1f}")
        print(f"effective_window_{rail_name(rail)}_ns = {limit * 1e9:.4f}")
    for rail, code in zip(POINTS, found):
        print(f"code_{rail_name(rail)} = {code}")
    for rail in sorted(core_codes):
        print(f"core_code_{rail_name(rail)} = {core_codes[rail]}")
    print(f"core_difference_lsb = {difference}")
    print(f"missing_brackets = {missing}")
    print(f"max_step_mv = {widths.max() * 1e3:.3f}")
    print(f"min_step_mv = {widths.min() * 1e3:.3f}")
    print(f"widest_stage_ps = {stages.max() * 1e12:.2f}")
    print(f"narrowest_stage_ps = {stages.min() * 1e12:.2f}")
    print(f"ngspice_cpu_min = {spice.children_cpu_minutes():.2f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
