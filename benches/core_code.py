"""Code of one whole-core cycle at 1.00 V monitored, 1.20 V core, typical process and 27 C."""

import sys

import spice
from separation import process_code
from waves import WaveError


def main():
    try:
        code = process_code(spice.setting("DIR"), spice.setting("HEADER"), spice.setting("NETLIST"), "tt")
    except (spice.SpiceError, WaveError) as error:
        print(f"core_code: {error}", file=sys.stderr)
        return 1
    print(f"core_code = {code}")
    print(f"ngspice_cpu_min = {spice.children_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
