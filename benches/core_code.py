"""Code of one whole-core cycle at 1.00 V monitored, 1.20 V core, typical process and 27 C."""

import sys
from pathlib import Path

import spice
from separation import READ_AFTER_STROBE, cycle_code
from waves import WaveError, read_wrdata

HIGH = 1.20


def main():
    probes = ["strobe1"] + spice.names("q")
    try:
        folder = Path(spice.setting("DIR"))
        root = Path(__file__).resolve().parents[1]
        text = spice.header(spice.setting("HEADER"), vmon=1.0, vdd=HIGH, temp=27, process="tt")
        deck = spice.cycle_deck(text, spice.setting("NETLIST"), root, probes, spice.FIRST_EDGE + 4.5e-9 + READ_AFTER_STROBE)
        spice.run(folder, "cycle", deck)
        code = cycle_code(read_wrdata(folder / "cycle.txt", probes), HIGH)
    except (spice.SpiceError, WaveError) as error:
        print(f"core_code: {error}", file=sys.stderr)
        return 1
    print(f"core_code = {code}")
    print(f"ngspice_cpu_min = {spice.children_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
