"""Delay of every stage along the line, from one long launch of rx and line with the flip-flops' tap loads."""

import sys
from pathlib import Path

import numpy as np

import spice
from transfer import tap_delays
from waves import WaveError, read_wrdata

# the edge turns from row 1 into row 2 between taps 64 and 65
TURN_STAGE = 65
# long enough for tap 127 to cross at 1.00 V on the slow corner (about 11 ns)
HIGH_PHASE = 14e-9
ROOT = Path(__file__).resolve().parents[1]


def stage_delays(delays):
    """Tap-to-tap delay of stages 2 to 127; stage 1 is left out because its input is rx's launch, not a tap."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (spice.TAPS,):
        raise WaveError(f"expected {spice.TAPS} tap delays, found {delays.shape}")
    if np.any(np.isnan(delays)):
        missing = int(np.argmax(np.isnan(delays))) + 1
        raise WaveError(f"tap {missing} never crossed")
    stages = np.diff(delays)
    if np.any(stages <= 0):
        raise WaveError(f"tap {int(np.argmax(stages <= 0)) + 2} crossed before the tap ahead of it")
    return stages


def uniformity(stages):
    """Mean stage, the widest and narrowest with their stage numbers, and their distance from the mean in percent."""
    stages = np.asarray(stages, dtype=float)
    mean = float(stages.mean())
    widest, narrowest = int(np.argmax(stages)), int(np.argmin(stages))
    return {
        "mean": mean,
        "widest": float(stages[widest]),
        "widest_stage": widest + 2,
        "narrowest": float(stages[narrowest]),
        "narrowest_stage": narrowest + 2,
        "widest_pct": 100 * (stages[widest] / mean - 1),
        "narrowest_pct": 100 * (1 - stages[narrowest] / mean),
    }


def launch_stages(folder, header_text, netlist, high, loads="taps"):
    """Stage delays of one long launch of rx and line with the given tap loads, run in folder."""
    probes = ["launch"] + [name for k in range(1, spice.TAPS + 1) for name in (f"i{k}", f"n{k}")]
    deck = spice.launch_deck(header_text, netlist, probes, HIGH_PHASE, spice.FIRST_EDGE + HIGH_PHASE - 0.5e-9, loads)
    spice.run(folder, "launch", deck)
    return stage_delays(tap_delays(read_wrdata(folder / "launch.txt", probes), high))


def main():
    try:
        folder = Path(spice.setting("DIR"))
        header_path = spice.setting("HEADER")
        netlist = spice.setting("NETLIST")
        high = float(spice.setting("VDD"))
        # rx drives the line here, so its schematic comes from the project
        drivers = f".include {ROOT}/ip/rx.spice\n"
        stages = launch_stages(folder, spice.header(header_path) + drivers, netlist, high)
    except (spice.SpiceError, WaveError) as error:
        print(f"line_delay: {error}", file=sys.stderr)
        return 1

    figures = uniformity(stages)
    table = folder / "stage_delays.csv"
    table.write_text("stage,delay_ps\n" + "".join(f"{k},{delay * 1e12:.3f}\n" for k, delay in enumerate(stages, 2)))

    print(f"mean_stage_ps = {figures['mean'] * 1e12:.3f}")
    print(f"widest_stage_ps = {figures['widest'] * 1e12:.3f}")
    print(f"widest_stage_number = {figures['widest_stage']}")
    print(f"narrowest_stage_ps = {figures['narrowest'] * 1e12:.3f}")
    print(f"narrowest_stage_number = {figures['narrowest_stage']}")
    print(f"turn_stage_ps = {stages[TURN_STAGE - 2] * 1e12:.3f}")
    print(f"widest_over_mean_pct = {figures['widest_pct']:.3f}")
    print(f"narrowest_below_mean_pct = {figures['narrowest_pct']:.3f}")
    print(f"ngspice_cpu_min = {spice.children_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
