"""Continuous ramp of the monitored rail from 0.80 to 1.20 V through the whole circuit, with the logic in d_cosim."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice
from waves import WaveError, crossings, first_after, read_wrdata, sample

LOW = 0.80
HIGH = 1.20
RISE_PER_CYCLE = 0.010
SEGMENTS = 4
# segments run side by side, one ngspice thread each
JOBS = 4

PERIOD = 8e-9
# first rising 50% crossing of clk_in, as in the staircase
CLOCK_EDGE = 1.0e-9
WARM_UP_CYCLES = 1
# code may move more than once until 1.5 ns after the register edge
READ_AFTER_EDGE = 3.0e-9
TARGET = 60
COLUMNS = ["clk_in", "vmon", "launch", "strobe1"] + [f"code{bit}" for bit in range(7)]


def segment_rails(segments=SEGMENTS):
    """Start and end of each segment's stretch of the ramp, and its number of cycles."""
    cycles = (HIGH - LOW) / RISE_PER_CYCLE / segments
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"{segments} segments do not split the ramp into whole cycles")
    cycles = round(cycles)
    span = cycles * RISE_PER_CYCLE
    return [(LOW + index * span, LOW + (index + 1) * span, cycles) for index in range(segments)]


def ramp_deck(header_text, netlist, root, start, end, cycles, output):
    """The whole circuit through its warm-up and then cycles of the rail rising from start to end."""
    cosim = Path(root) / "build/rtl/jamb_tap_cosim.vvp"
    if not cosim.exists():
        raise spice.SpiceError(f"{cosim} is missing; build it with make rtl")

    # the rail holds at the segment's start through the warm-up, and the ramp starts at the first
    # measured cycle's clock edge so that consecutive segments join without a gap or an overlap
    ramp_start = CLOCK_EDGE + WARM_UP_CYCLES * PERIOD
    ramp_end = ramp_start + cycles * PERIOD
    stop = ramp_end + READ_AFTER_EDGE + 0.5e-9

    qs = spice.names("q")
    targets = [f"target{bit}" for bit in range(7)]
    inputs = ["clk_logic", "rst_n"] + qs + targets
    digital = [f"{name}_d" for name in inputs]
    outputs = [f"code{bit}" for bit in range(7)] + ["up", "down"]
    target_lines = [f"Vtarget{bit} target{bit} 0 {'{vdd}' if TARGET >> bit & 1 else 0}" for bit in range(6, -1, -1)]
    saved = "v(clk_in) v(vmon_rail) v(xcore.launch) v(xcore.strobe1) " + " ".join(f"v(code{bit})" for bit in range(7))
    return "\n".join([
        f"* whole circuit on a rail ramp from {start:.2f} to {end:.2f} V, with the logic in d_cosim",
        header_text,
        f".include {netlist}",
        f".include {spice.STDCELLS}",
        f".include {root}/ip/jamb_tap_core.spice",
        spice.COARSE.solver,
        "",
        "* rails ramp up from zero, so the run starts from power-up and needs no operating point",
        "Vdd vdd_core 0 pwl(0 0 0.2n {vdd})",
        f"Vmon_source vmon_source 0 pwl(0 0 0.2n {start:.4f} {ramp_start * 1e9:.4g}n {start:.4f} "
        f"{ramp_end * 1e9:.4g}n {end:.4f})",
        "* the monitored rail's source impedance",
        "Rmon vmon_source vmon_rail 1",
        "",
        "Vclk clk_source 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 3.9n 8n)",
        "Rclk clk_source clk_in 50",
        "",
        f"* reset released in the warm-up cycle, static target {TARGET}",
        "Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})",
        *target_lines,
        "",
        spice.instance("core", ["clk_in"] + qs + ["clk_logic", "vmon_rail", "vdd_core", "0"], "jamb_tap_core"),
        "* each q carries about five x1 inputs of the synthesised logic, taken as one inv_4",
        *[f"Xload{k} q{k}_b q{k} vdd_core 0 sg13g2_inv_4" for k in range(1, spice.TAPS + 1)],
        "",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{cosim}"]',
        "* d_cosim takes each vector least significant bit first",
        spice.wrapped(["Ain", "["] + inputs + ["]", "["] + digital + ["]", "to_logic"]),
        spice.wrapped(["Alogic", "["] + digital + ["]", "["] + [f"{name}_d" for name in outputs] + ["]", "logic"]),
        spice.wrapped(["Aout", "["] + [f"{name}_d" for name in outputs] + ["]", "["] + outputs + ["]", "from_logic"]),
        "",
        ".control",
        f"save {saved}",
        f"tran {spice.COARSE.step} {stop * 1e9:.4g}n uic",
        f"wrdata {output} {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def segment_cycles(waves, high, cycles):
    """Rail at the launch and at the first strobe leaf, and the registered code, of each cycle after the warm-up.

    The decisions of cycle n are registered at rising edge n + 1 and read READ_AFTER_EDGE after it."""
    time = waves["time"]
    edges = crossings(time, waves["clk_in"], high / 2)
    if edges.size < WARM_UP_CYCLES + cycles + 1:
        raise WaveError(f"found {edges.size} rising clock edges, expected {WARM_UP_CYCLES + cycles + 1}")
    launches = crossings(time, waves["launch"], high / 2)
    strobes = crossings(time, waves["strobe1"], high / 2)

    rows = []
    for n in range(WARM_UP_CYCLES, WARM_UP_CYCLES + cycles):
        launch = first_after(launches, edges[n])
        strobe = first_after(strobes, edges[n])
        if launch is None or strobe is None or not launch < strobe < edges[n + 1]:
            raise WaveError(f"cycle {n}: no launch followed by a strobe before the next clock edge")
        read = edges[n + 1] + READ_AFTER_EDGE
        if read > time[-1]:
            raise WaveError(f"the run ends before the code of cycle {n} is registered")
        bits = [sample(time, waves[f"code{bit}"], read) > high / 2 for bit in range(7)]
        code = sum(int(bit) << position for position, bit in enumerate(bits))
        rows.append((float(sample(time, waves["vmon"], launch)), float(sample(time, waves["vmon"], strobe)), code))
    return rows


def reversals(rails, codes):
    """Cycles whose code is below the previous cycle's while the rail rose between their samples."""
    if len(rails) != len(codes) or len(codes) < 2:
        raise ValueError("expected one rail to each code, and at least two cycles")
    return sum(1 for k in range(1, len(codes)) if rails[k] > rails[k - 1] and codes[k] < codes[k - 1])


def main():
    try:
        folder, header_path, netlist, high = spice.settings()
        root = Path(__file__).resolve().parents[1]
        text = spice.header(header_path)

        def segment(part):
            start, end, cycles = part
            run = folder / f"segment_{start:.2f}".replace(".", "v")
            run.mkdir(exist_ok=True)
            spice.run(run, "ramp", ramp_deck(text, netlist, root, start, end, cycles, "ramp.txt"))
            return segment_cycles(read_wrdata(run / "ramp.txt", COLUMNS), high, cycles)

        with ThreadPoolExecutor(JOBS) as pool:
            rows = [row for part in pool.map(segment, segment_rails()) for row in part]
        launch_rails, strobe_rails, codes = (np.array(column) for column in zip(*rows))
        if np.any(np.diff(strobe_rails) <= 0):
            raise WaveError("the rail did not rise at every strobe")
        count = reversals(strobe_rails, codes)
    except (spice.SpiceError, WaveError, ValueError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    for number, (at_launch, at_strobe, code) in enumerate(zip(launch_rails, strobe_rails, codes), 1):
        print(f"rail_launch_cycle{number} = {at_launch:.4f}")
        print(f"rail_strobe_cycle{number} = {at_strobe:.4f}")
        print(f"code_cycle{number} = {code}")
    print(f"reversals = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
