"""Stage delay of the line loaded by the whole idle bank against the tap loads that the launch testbenches use."""

import sys

import numpy as np

import spice
from line_delay import launch_stages
from waves import WaveError


def difference(bank, taps):
    """Mean stage of each load and the largest stage-by-stage difference, in percent of the bank's stage."""
    bank = np.asarray(bank, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if bank.shape != taps.shape or bank.size == 0:
        raise WaveError("the two launches do not give the same stages")
    return float(bank.mean()), float(taps.mean()), float(np.max(np.abs(taps / bank - 1)) * 100)


def main():
    try:
        folder, header_path, netlist, high = spice.settings()

        def launch(loads):
            run = folder / loads
            run.mkdir(exist_ok=True)
            return launch_stages(run, spice.header(header_path), netlist, high, loads)

        bank, taps = spice.each(launch, ["bank", "taps"])
        bank_mean, taps_mean, widest = difference(bank, taps)
    except (spice.SpiceError, WaveError) as error:
        print(f"tap_load_check: {error}", file=sys.stderr)
        return 1

    print(f"bank_stage_ps = {bank_mean * 1e12:.3f}")
    print(f"tap_load_stage_ps = {taps_mean * 1e12:.3f}")
    print(f"mean_difference_pct = {100 * (taps_mean / bank_mean - 1):.3f}")
    print(f"widest_difference_pct = {widest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
