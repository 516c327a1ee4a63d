"""Figures of the staircase run: code of every cycle, the dead-rail cycles, reversals, droop latency, flags and the strobe-to-clear gap."""

import os
import sys
from pathlib import Path

import numpy as np

from waves import WaveError, crossings, read_wrdata, sample

COLUMNS = ["clk_in", "vmon", "vdd", "clear", "strobe_first", "strobe_last",
           "code6", "code5", "code4", "code3", "code2", "code1", "code0", "up", "down"]
TARGET = 60
# vmon is held at 0 for the first cycles after reset, then one warm-up cycle precedes the staircase
DEAD_CYCLES = 2
WARM_UP_CYCLES = 1
LEADING_CYCLES = DEAD_CYCLES + WARM_UP_CYCLES
DROOP_CYCLE = LEADING_CYCLES + 6
DROOP_AT = float(os.environ.get("SIGNOFF_DROOP_AT", "0.55e-9"))
# code and flags may move more than once until 1.5 and 2.5 ns after the register edge
READ_AFTER_EDGE = 3.0e-9
HIGH_PHASE = 4.0e-9
STEADY_RAIL = 2e-3


def registered_codes(waves, edges, high):
    """Code and flags read after each rising edge of clk_in."""
    at = edges + READ_AFTER_EDGE
    if at[-1] > waves["time"][-1]:
        raise WaveError("the run ends before the last registered code can be read")
    bits = [sample(waves["time"], waves[f"code{bit}"], at) > high / 2 for bit in range(7)]
    code = sum(bit.astype(int) << position for position, bit in enumerate(bits))
    up = sample(waves["time"], waves["up"], at) > high / 2
    down = sample(waves["time"], waves["down"], at) > high / 2
    return code, up, down


def rail_in_high_phase(waves, edges):
    """Mean rail and whether it stayed steady through each high phase."""
    means, steady = [], []
    for edge in edges:
        window = (waves["time"] >= edge) & (waves["time"] <= edge + HIGH_PHASE)
        rail = waves["vmon"][window]
        if rail.size == 0:
            raise WaveError("no samples of the rail inside a high phase")
        means.append(rail.mean())
        steady.append(rail.max() - rail.min() < STEADY_RAIL)
    return np.array(means), np.array(steady)


def reversals(rails, codes, steady):
    """Pairs of steady cycles whose codes run against their rails."""
    count = 0
    for first in range(len(rails)):
        for second in range(len(rails)):
            if steady[first] and steady[second] and rails[first] < rails[second] - STEADY_RAIL:
                count += int(codes[first] > codes[second])
    return count


def droop_cycles(edges, codes, droop_start):
    """Rising edges after the droop up to the one that registers a code within 1 LSB of the settled one, which then holds."""
    after = [index for index, edge in enumerate(edges) if edge > droop_start]
    if not after:
        raise WaveError("no rising edge after the droop")
    settled = codes[after[-1]]
    count = len(after)
    for position in range(len(after) - 1, -1, -1):
        if abs(int(codes[after[position]]) - int(settled)) > 1:
            break
        count = position + 1
    return count


def strobe_clear_gaps(waves, high, first_edge):
    """Clear rising at the line less the later strobe leaf rising, for every cycle after the first clock edge."""
    time = waves["time"]
    first = crossings(time, waves["strobe_first"], high / 2)
    last = crossings(time, waves["strobe_last"], high / 2)
    count = min(first.size, last.size)
    strobe = np.maximum(first[:count], last[:count])
    strobe = strobe[strobe > first_edge]
    clear = crossings(time, waves["clear"], high / 2)
    gaps = []
    for edge in strobe:
        later = clear[clear > edge]
        if later.size:
            gaps.append(later[0] - edge)
    if not gaps:
        raise WaveError("no strobe followed by a clear")
    return np.array(gaps)


def dead_rail_errors(codes, up):
    """Dead-rail cycles that did not register code 0 with up asserted."""
    return int(np.sum((np.asarray(codes) != 0) | ~np.asarray(up, dtype=bool)))


def figures(waves):
    high = float(np.median(waves["vdd"]))
    edges = crossings(waves["time"], waves["clk_in"], high / 2)
    if edges.size < LEADING_CYCLES + 10:
        raise WaveError(f"found {edges.size} rising clock edges, expected {LEADING_CYCLES + 10}")
    code, up, down = registered_codes(waves, edges, high)
    rails, steady = rail_in_high_phase(waves, edges)

    # the sample of cycle n is registered at rising edge n + 1
    dead = slice(1, DEAD_CYCLES + 1)
    if np.any(rails[:DEAD_CYCLES] > STEADY_RAIL):
        raise WaveError("the monitored rail is not dead in the cycles after reset")
    sampled = slice(LEADING_CYCLES, len(edges) - 1)
    cycle_codes = code[1:][sampled]
    cycle_rails = rails[sampled]
    cycle_steady = steady[sampled]

    droop_start = edges[DROOP_CYCLE] + DROOP_AT
    expected_up = code < TARGET
    expected_down = code > TARGET
    checked = slice(1, len(edges))
    flag_errors = int(np.sum((up[checked] != expected_up[checked]) | (down[checked] != expected_down[checked])))

    result = {}
    for number, value in enumerate(code[dead], 1):
        result[f"code_dead{number}"] = int(value)
    result["dead_rail_errors"] = dead_rail_errors(code[dead], up[dead])
    for number, (rail, value) in enumerate(zip(cycle_rails, cycle_codes), 1):
        result[f"rail_cycle{number}"] = round(float(rail), 4)
        result[f"code_cycle{number}"] = int(value)
    result["reversals"] = reversals(cycle_rails, cycle_codes, cycle_steady)
    result["droop_cycles"] = droop_cycles(edges, code, droop_start)
    result["code_1v00"] = int(cycle_codes[-1])
    result["flag_errors"] = flag_errors
    result["strobe_clear_gap_ns"] = round(float(strobe_clear_gaps(waves, high, edges[0]).min() * 1e9), 4)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_wrdata(folder / "staircase.txt", COLUMNS)
        result = figures(waves)
    except WaveError as error:
        print(f"staircase_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
