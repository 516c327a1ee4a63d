"""Code at 1.00 V monitored, 1.20 V core and 27 C with slow, typical and fast process, from one cycle of the whole core."""

import sys
from pathlib import Path

import spice
from encoder import encode
from waves import WaveError, crossings, first_after, read_wrdata, sample

PROCESSES = ["ss", "tt", "ff"]
HIGH = 1.20
READ_AFTER_STROBE = 1.0e-9


def cycle_code(waves, high):
    """Code of the decisions read 1 ns after the first strobe leaf rises."""
    rising = first_after(crossings(waves["time"], waves["strobe1"], high / 2), spice.FIRST_EDGE)
    if rising is None:
        raise WaveError("the strobe never rose after the clock edge")
    at = rising + READ_AFTER_STROBE
    if at > waves["time"][-1]:
        raise WaveError("the run ends before the decisions are read")
    decisions = [sample(waves["time"], waves[f"q{k}"], at) > high / 2 for k in range(1, spice.TAPS + 1)]
    return encode(decisions)


def process_code(run, header_path, netlist, process):
    """Code of one whole-core cycle at 1.00 V monitored, 1.20 V core and 27 C with the given process, run in run."""
    probes = ["strobe1"] + spice.names("q")
    root = Path(__file__).resolve().parents[1]
    run = Path(run)
    run.mkdir(exist_ok=True)
    text = spice.header(header_path, vmon=1.0, vdd=HIGH, temp=27, process=process)
    spice.run(run, "cycle", spice.cycle_deck(text, netlist, root, probes, spice.FIRST_EDGE + 5.5e-9))
    return cycle_code(read_wrdata(run / "cycle.txt", probes), HIGH)


def main():
    try:
        folder = Path(spice.setting("DIR"))
        header_path = spice.setting("HEADER")
        netlist = spice.setting("NETLIST")
        codes = dict(zip(PROCESSES, spice.each(
            lambda process: process_code(folder / process, header_path, netlist, process), PROCESSES)))
    except (spice.SpiceError, WaveError) as error:
        print(f"separation: {error}", file=sys.stderr)
        return 1

    for process in PROCESSES:
        print(f"code_{process} = {codes[process]}")
    print(f"slow_below_typical_lsb = {codes['tt'] - codes['ss']}")
    print(f"fast_above_typical_lsb = {codes['ff'] - codes['tt']}")
    print(f"ngspice_cpu_min = {spice.children_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
