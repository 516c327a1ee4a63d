"""Decision of the boundary tap's flip-flop at the slow corner and vmon 0.80 V, with the launch swept in 1 ps steps across the tap's crossing."""

import resource
import sys
import threading
from collections import namedtuple
from pathlib import Path

import numpy as np

import spice
from waves import WaveError, crossings, first_after, read_wrdata, sample

VMON = 0.80
PERIOD = 8.0e-9
NOMINAL_HIGH = 4.0e-9
CLOCK_EDGE = 0.1e-9
# At slow and 0.80 V the line takes about 1.5 ns from power-up to clear its taps, and the flip-flop,
# strobed since power-up, reads not passed only then, so the launch waits 2 ns for q to start low.
LAUNCH_EDGE = 2.0e-9
LEAVES = 128
LEAF_LOAD = "3f"
# tap 19 crosses about 40 ps after its strobe leaf at the nominal phase, so the pilot serves as a bracket end
PILOT_TAP = 19
# Every run goes past the next register edge, where the strobe starts precharge again. Near the flip a
# latch can stay balanced for more than 2 ns after its leaf, through the clear's return.
STOP = LAUNCH_EDGE + PERIOD + 0.8e-9

# Bracket of the tap's crossing after the strobe leaf. At the nominal phase tap 18, about 180 ps ahead
# of its leaf, reads passed, and tap 20, about 260 ps after it, reads not passed within 260 ps.
EARLIEST = -0.3e-9
LATEST = 0.3e-9
# the bisection stops once the 1 ps sweep covers its whole bracket
SPAN_PS = 4
COARSE_PS = 2 * SPAN_PS
MOST_RUNS = 30

# The shared 20 ps step moves this flip by more than 7 ps against 5 ps steps, and stretches the decisions
# beside it, so the steps here are held to 5 ps, which agree with 2 ps steps within 15 ps of decision.
MAX_STEP = "5p"

# q settles once it stays within this share of the swing from its final rail
SETTLE_BAND = 0.1

ROOT = Path(__file__).resolve().parents[1]

Step = namedtuple("Step", "shift passed decision settle")


def sweep_deck(header_text, netlist, tap, high_phase, probes, stop, output):
    """rx, line, strobe tree and one flip-flop on the tap, clocked once with the given high phase."""
    if not 1 <= tap <= spice.TAPS:
        raise spice.SpiceError(f"tap {tap} is not one of 1 to {spice.TAPS}")
    start, width = LAUNCH_EDGE - CLOCK_EDGE / 2, high_phase - CLOCK_EDGE
    saved = " ".join(spice.probe(name) for name in probes)
    taps = [f"Xtap{k} n{k} i{k} vdd_core 0 saff_tap_load" for k in range(1, spice.TAPS + 1) if k != tap]
    leaves = [f"Cleaf{k} strobe{k} 0 {LEAF_LOAD}" for k in range(1, LEAVES + 1) if k != tap]
    return "\n".join([
        f"* launch of rx, line and strobe tree into the flip-flop of tap {tap}",
        header_text,
        f".include {netlist}",
        f".include {spice.STDCELLS}",
        *spice.tap_load_subcircuit(netlist),
        spice.COARSE.solver,
        "* rails ramp up from zero, so the run starts from power-up and needs no operating point",
        "Vdd vdd_core 0 pwl(0 0 0.2n {vdd})",
        "Vmon vmon_rail 0 pwl(0 0 0.2n {vmon})",
        f"Vclk clk_source 0 pulse(0 {{vdd}} {start * 1e9:.4f}n {CLOCK_EDGE * 1e9:.4g}n {CLOCK_EDGE * 1e9:.4g}n"
        f" {width * 1e9:.6f}n {PERIOD * 1e9:.4g}n)",
        "Rclk clk_source clk_in 50",
        "Xrx clk_in launch clear strobe_root clk_logic vdd_core 0 rx",
        "* clk_logic carries an estimated load of the logic's clock pins, as in the launch runs",
        "Xlogic_load logic_b clk_logic vdd_core 0 sg13g2_inv_4",
        spice.instance("line", ["launch", "clear"] + spice.names("i") + spice.names("n") + ["vmon_rail", "0"], "line"),
        spice.instance("tree", ["strobe_root"] + spice.names("strobe", LEAVES) + ["vdd_core", "0"], "strobe"),
        f"Xff n{tap} i{tap} strobe{tap} q vdd_core 0 saff",
        "* q loaded as in the whole-core cycles",
        "Xq_load q_b q vdd_core 0 sg13g2_inv_4",
        *taps,
        "* Every other leaf carries the charge of one flip-flop's strobe pin as a capacitor, because 127 more",
        "* flip-flops would triple the run. The tested leaf rises within 0.1 ps of its time in a tree of flip-flops.",
        *leaves,
        ".control",
        f"save {saved}",
        f"tran {spice.COARSE.step} {stop:.4g} 0 {MAX_STEP} uic",
        f"wrdata {output} {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def trace(waves, name):
    if name not in waves:
        raise WaveError(f"the run saved no {name}")
    return waves[name]


def leaf_rise(waves, leaf, high):
    """The strobe leaf's rising 50% crossing after the launching clock edge."""
    rising = first_after(crossings(trace(waves, "time"), trace(waves, leaf), high / 2), LAUNCH_EDGE)
    if rising is None:
        raise WaveError(f"{leaf} never rose after the clock edge")
    return rising


def register_edge(waves, high):
    """The logic's register edge: clk_logic's rising 50% crossing one period after the launching edge."""
    rising = first_after(crossings(trace(waves, "time"), trace(waves, "clk_logic"), high / 2), LAUNCH_EDGE + PERIOD)
    if rising is None:
        raise WaveError("clk_logic never rose one period after the launching edge")
    return rising


def arrivals(waves, high):
    """Each tap's crossing of n over i after the launch rises; nan where it never crossed."""
    time = trace(waves, "time")
    launch = first_after(crossings(time, trace(waves, "launch"), high / 2), LAUNCH_EDGE)
    if launch is None:
        raise WaveError("launch never rose after the clock edge")
    found = np.full(spice.TAPS, np.nan)
    for k in range(1, spice.TAPS + 1):
        passed = first_after(crossings(time, trace(waves, f"n{k}") - trace(waves, f"i{k}"), 0.0), launch)
        if passed is not None:
            found[k - 1] = passed
    return found


def last_between(times, start, end):
    inside = times[(times > start) & (times <= end)]
    return inside[-1] if inside.size else None


def decide(waves, leaf, high):
    """Whether q registered the tap as passed, the decision after the strobe leaf's rise, and the instant q settled.

    A passed tap decides when q last rises past half the swing. A tap that is not passed leaves q low, so it
    decides when set_b rises above reset_b by half the swing for the last time. The flip-flop's window ends
    where the leaf falls again and starts precharge."""
    time = trace(waves, "time")
    strobe = leaf_rise(waves, leaf, high)
    fall = first_after(crossings(time, waves[leaf], high / 2, rising=False), strobe)
    end = fall if fall is not None else time[-1]
    q = trace(waves, "q")
    parting = trace(waves, "xff.set_b") - trace(waves, "xff.reset_b")
    if sample(time, q, strobe) > high / 2:
        raise WaveError("q was not low when the strobe rose")
    final = sample(time, q, end)
    held = sample(time, parting, end)

    if final > high / 2:
        if held > -high / 2:
            raise WaveError("q rose, but set_b did not stay below reset_b")
        rise = last_between(crossings(time, q, high / 2), strobe, end)
        settle = last_between(crossings(time, q, (1 - SETTLE_BAND) * high), strobe, end)
        if rise is None or settle is None or final < (1 - SETTLE_BAND) * high:
            raise WaveError("q rose but never settled at the rail")
        return True, rise - strobe, settle

    if held < high / 2:
        raise WaveError("the flip-flop never decided before precharge")
    if final > SETTLE_BAND * high:
        raise WaveError("q stayed between the rails")
    parted = last_between(crossings(time, parting, high / 2), strobe, end)
    if parted is None:
        raise WaveError("set_b and reset_b were already apart when the strobe rose")
    glitch = last_between(crossings(time, q, SETTLE_BAND * high, rising=False), strobe, end)
    return False, parted - strobe, max(parted, glitch if glitch is not None else parted)


def figures(steps, register):
    """The longest decision, the margin from the latest q settle to the register edge, and the passed count."""
    if not steps:
        raise WaveError("no steps to judge")
    passed = [step.passed for step in steps]
    if all(passed) or not any(passed):
        raise WaveError("the sweep does not cross the flip: every step reads the same")
    longest = max(step.decision for step in steps)
    margin = register - max(step.settle for step in steps)
    return longest, margin, sum(passed)


def bisect(passes, low, high, coarse):
    """Integer bracket (low not passed, high passed) narrowed to at most coarse."""
    if passes(low):
        raise WaveError(f"the earliest strobe of the bracket, {low:+d} ps, already reads passed")
    if not passes(high):
        raise WaveError(f"the latest strobe of the bracket, {high:+d} ps, still reads not passed")
    while high - low > coarse:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def main():
    spice.WORKERS = 2
    try:
        folder, header_path, netlist, high = spice.settings()
        header_text = spice.header(header_path, vmon=VMON)
        runs = []
        lock = threading.Lock()

        def simulate(tap, shift, probes, stop, name):
            with lock:
                runs.append(name)
                if len(runs) > MOST_RUNS:
                    raise spice.SpiceError(f"the sweep needs more than {MOST_RUNS} runs")
            run = folder / name
            run.mkdir(exist_ok=True)
            text = sweep_deck(header_text, netlist, tap, NOMINAL_HIGH + shift * 1e-12, probes, stop, "sweep.txt")
            spice.run(run, "sweep", text)
            return read_wrdata(run / "sweep.txt", probes)

        # pilot at the nominal phase: every tap's crossing and the register edge
        lines = [name for k in range(1, spice.TAPS + 1) for name in (f"i{k}", f"n{k}")]
        latch = ["q", "xff.set_b", "xff.reset_b"]
        waves = simulate(PILOT_TAP, 0, ["launch", "clk_logic", f"strobe{PILOT_TAP}"] + latch + lines, STOP, "pilot")
        strobe = leaf_rise(waves, f"strobe{PILOT_TAP}", high)
        register = register_edge(waves, high)
        crossed = arrivals(waves, high)
        if np.all(np.isnan(crossed)):
            raise WaveError("no tap crossed in the pilot run")
        tap = int(np.nanargmin(np.abs(crossed - strobe))) + 1
        offset = crossed[tap - 1] - strobe

        steps = {}
        if tap == PILOT_TAP:
            steps[0] = Step(0, *decide(waves, f"strobe{tap}", high))

        def step(shift):
            if shift not in steps:
                found = simulate(tap, shift, [f"strobe{tap}"] + latch, STOP, f"shift{shift:+d}")
                steps[shift] = Step(shift, *decide(found, f"strobe{tap}", high))
            return steps[shift]

        # the strobe follows the falling edge, so a longer high phase reads the tap as passed
        low = int(np.floor((offset - LATEST) * 1e12))
        top = int(np.ceil((offset - EARLIEST) * 1e12))
        if 0 in steps:
            if steps[0].passed:
                top = 0
            else:
                low = 0
        spice.each(step, [low, top])
        low, top = bisect(lambda shift: step(shift).passed, low, top, COARSE_PS)
        centre = (low + top) // 2
        span = list(range(centre - SPAN_PS, centre + SPAN_PS + 1))
        sweep = spice.each(step, span)
        longest, margin, passed = figures(sweep, register)
    except (spice.SpiceError, WaveError) as error:
        print(f"boundary_sweep: {error}", file=sys.stderr)
        return 1

    for result in sweep:
        print(f"# high phase {NOMINAL_HIGH * 1e9 + result.shift * 1e-3:.3f} ns: {'passed' if result.passed else 'not passed'},"
              f" decided {result.decision * 1e12:.1f} ps, q settled at {result.settle * 1e9:.4f} ns")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tap = {tap}")
    print(f"pilot_crossing_after_leaf_ps = {offset * 1e12:.1f}")
    print(f"register_edge_ns = {register * 1e9:.4f}")
    print(f"longest_decision_ps = {longest * 1e12:.1f}")
    print(f"register_margin_ns = {margin * 1e9:.4f}")
    print(f"steps = {len(sweep)}")
    print(f"passed_steps = {passed}")
    print(f"flip_high_phase_ns = {NOMINAL_HIGH * 1e9 + (low + top) / 2 * 1e-3:.4f}")
    print(f"ngspice_runs = {len(runs)}")
    print(f"ngspice_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
