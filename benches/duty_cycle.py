"""Code of one whole-core cycle at three clk_in duty cycles and three monitored rails, and its sensitivity to the duty cycle."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice
from separation import cycle_code
from transfer import rail_name
from waves import WaveError, read_wrdata

DUTIES = [0.45, 0.50, 0.55]
RAILS = [0.85, 1.00, 1.20]
# the strobe of a 55% cycle rises near 6.6 ns, and its decisions are read 1 ns later
STOP = spice.FIRST_EDGE + 6.5e-9
JOBS = 3


def sensitivity(duties, codes):
    """Least-squares slope of the code against the duty cycle, in LSB per percent."""
    duties = np.asarray(duties, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if duties.shape != codes.shape or duties.size < 2 or np.unique(duties).size != duties.size:
        raise ValueError("expected one code to each of at least two different duty cycles")
    if not np.all(np.isfinite(codes)) or np.any((duties <= 0) | (duties >= 1)):
        raise ValueError("duty cycles must lie between 0 and 1 and codes must be numbers")
    return float(np.polyfit(duties * 100, codes, 1)[0])


def main():
    probes = ["strobe1"] + spice.names("q")
    try:
        folder, header_path, netlist, high = spice.settings()
        root = Path(__file__).resolve().parents[1]

        def cycle(point):
            rail, duty = point
            run = folder / f"{rail_name(rail)}_duty{round(duty * 100)}"
            run.mkdir(exist_ok=True)
            text = spice.header(header_path, vmon=rail)
            spice.run(run, "cycle", spice.cycle_deck(text, netlist, root, probes, STOP, duty=duty))
            return cycle_code(read_wrdata(run / "cycle.txt", probes), high)

        points = [(rail, duty) for rail in RAILS for duty in DUTIES]
        with ThreadPoolExecutor(JOBS) as pool:
            codes = dict(zip(points, pool.map(cycle, points)))
        slopes = {rail: sensitivity(DUTIES, [codes[rail, duty] for duty in DUTIES]) for rail in RAILS}
    except (spice.SpiceError, WaveError, ValueError) as error:
        print(f"duty_cycle: {error}", file=sys.stderr)
        return 1

    for rail, duty in points:
        print(f"code_{rail_name(rail)}_duty{round(duty * 100)} = {codes[rail, duty]}")
    for rail in RAILS:
        print(f"sensitivity_{rail_name(rail)}_lsb_per_pct = {slopes[rail]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
