"""Spread of 20 fixed-seed mismatch launches of rx and line with tap loads, at 1.00 V and typical."""

import sys
from pathlib import Path

import numpy as np

import spice
from waves import WaveError, crossings, first_after, read_wrdata, sample

SEEDS = range(1, 21)
TIMED_TAP = 40


def launch_count(waves, high, rail):
    """Taps whose i is below mid-rail when strobe_root rises, and the launch-to-crossing time of the timed tap."""
    time = waves["time"]
    launch = spice.launch_time(waves, high)
    strobe = first_after(crossings(time, waves["strobe_root"], high / 2), launch)
    if strobe is None:
        raise WaveError("strobe_root did not rise after the launch")
    count = sum(int(sample(time, waves[f"i{k}"], strobe) < rail / 2) for k in range(1, spice.TAPS + 1))
    falling = first_after(crossings(time, waves[f"i{TIMED_TAP}"], rail / 2, rising=False), launch)
    if falling is None:
        raise WaveError(f"tap {TIMED_TAP} never crossed mid-rail")
    return count, falling - launch


def spread(counts, times):
    """Span and sigma of the counts, sigma of the analog time; mismatch that did not act is an error."""
    counts = np.asarray(counts)
    times = np.asarray(times)
    if len(counts) < 2 or np.std(times) < 1e-15:
        raise WaveError("the analog times do not differ between seeds, so mismatch did not act")
    return int(counts.max() - counts.min()), float(np.std(counts, ddof=1)), float(np.std(times, ddof=1))


def main():
    probes = ["launch", "strobe_root"] + spice.names("i")
    try:
        folder = Path(spice.setting("DIR"))
        header_path = spice.setting("HEADER")
        netlist = spice.setting("NETLIST")
        high = float(spice.setting("VDD"))
        rail = float(spice.setting("VMON"))
        def launch(seed):
            run = folder / f"seed{seed}"
            run.mkdir(exist_ok=True)
            text = spice.header(header_path, mismatch=True, seed=seed)
            spice.run(run, "launch", spice.launch_deck(text, netlist, probes, 4e-9, spice.FIRST_EDGE + 4.6e-9))
            return launch_count(read_wrdata(run / "launch.txt", probes), high, rail)

        results = spice.each(launch, SEEDS)
        counts = [count for count, _ in results]
        times = [delay for _, delay in results]
        for seed, count in zip(SEEDS, counts):
            print(f"count_seed{seed} = {count}")
        span, count_sigma, time_sigma = spread(counts, times)
    except (spice.SpiceError, WaveError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print(f"span_lsb = {span}")
    print(f"count_sigma_lsb = {count_sigma:.3f}")
    print(f"tap{TIMED_TAP}_time_sigma_ps = {time_sigma * 1e12:.3f}")
    print(f"ngspice_cpu_min = {spice.children_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
