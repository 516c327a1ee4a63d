"""Decks of the command testbenches, built on the header and netlist that signoff writes, and their ngspice runs."""

import functools
import os
import re
import resource
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from waves import WaveError, crossings, first_after

TAPS = 127
# the launching clock edge of the command testbenches, after the rails have come up
FIRST_EDGE = 2.0e-9
# 50% to 50% of clk_in's 100 ps edges
CLOCK_EDGE = 0.1e-9
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SpiceError(Exception):
    """A simulation that could not run or whose log shows an error."""


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SpiceError(f"SIGNOFF_{name} is not set; run this testbench through signoff")
    return value


def settings():
    """The run folder, header, netlist and core rail that signoff hands a command testbench."""
    return Path(setting("DIR")), setting("HEADER"), setting("NETLIST"), float(setting("VDD"))


def header(path, vmon=None, vdd=None, temp=None, process=None, mismatch=False, seed=None):
    """The corner's header, with the monitored rail, core rail, temperature, process section or seed replaced."""
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and words[1].endswith("cornerMOSlv.lib"):
            section = f"mos_{process}" if process else words[2].removesuffix("_mismatch")
            line = f".lib {words[1]} {section}{'_mismatch' if mismatch else ''}"
        elif vmon is not None and line.startswith(".param vmon="):
            line = f".param vmon={vmon}"
        elif vdd is not None and line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        elif temp is not None and line.startswith(".temp "):
            line = f".temp {temp}"
        elif seed is not None and line.startswith(".option seed="):
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    if not any(line.split()[:1] == [".lib"] and "cornerMOSlv.lib" in line for line in lines):
        raise SpiceError(f"{path}: no MOS corner section in the header")
    return "\n".join(lines) + "\n"


def clock_times(high_phase):
    """Corners of one clock pulse whose 50% crossings are FIRST_EDGE and high_phase after it."""
    start = FIRST_EDGE - CLOCK_EDGE / 2
    return [start, start + CLOCK_EDGE, start + high_phase, start + high_phase + CLOCK_EDGE]


def launch_time(waves, high):
    """The launch's rising crossing after the clock edge, past any glitch of the rails coming up."""
    launch = first_after(crossings(waves["time"], waves["launch"], high / 2), FIRST_EDGE)
    if launch is None:
        raise WaveError("launch never rose after the clock edge")
    return launch


def children_cpu_minutes():
    """User and system time of the testbench's finished simulations, in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def names(prefix, count=TAPS, first=1):
    return [f"{prefix}{index}" for index in range(first, first + count)]


def wrapped(words, width=100):
    """Words joined into one SPICE line with continuation lines."""
    lines, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current += (" " if current else "") + word
    lines.append(current)
    return "\n".join(lines)


def instance(name, nodes, cell, width=100):
    """An X line wrapped with continuation lines."""
    return wrapped([f"X{name}"] + list(nodes) + [cell], width)


# simulations a command testbench runs side by side, one ngspice thread each
WORKERS = 3


def each(function, values):
    """function(value) for every value, a few at a time, in order; the first failure is raised."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, values))


def run(folder, name, text):
    """Run one deck in batch mode and return its log; fail on any error line."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in report.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "Timestep too small" in line
           or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad or not report:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SpiceError(f"{deck}: {detail}")
    return report


def pwl_source(name, plus, minus, times, values, width=100):
    """A piecewise-linear voltage source wrapped with continuation lines; times must rise."""
    times = list(times)
    if len(times) != len(values) or len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{name}: piecewise-linear times must rise, one value to each")
    lines, current = [], f"V{name} {plus} {minus} pwl("
    for time, value in zip(times, values):
        pair = f"{time:.9e} {value:.6g}"
        if len(current) + len(pair) + 1 > width:
            lines.append(current)
            current = "+"
        current += ("" if current.endswith("(") else " ") + pair
    lines.append(current + ")")
    return "\n".join(lines)


# Strobes of the aperture deck, the first setting q low and the second under test. q is read 1 ns
# after the second, as in the whole-core cycles, and before the clear could reverse the taps.
APERTURE_STROBES = (1.5e-9, 4.0e-9)
APERTURE_READ = 1.0e-9


def aperture_deck(header_text, netlist, strobe, tap, crossing, output):
    """One flip-flop strobed twice by a recorded leaf edge, with a recorded tap edge crossing at the given time after the second.

    strobe is (time from its 50% crossing, value) and tap is (time from the crossing of n over i, n, i)."""
    first, second = APERTURE_STROBES
    edge_time, edge_value = (np.asarray(part, dtype=float) for part in strobe)
    # the fall only starts precharge, so a plain ramp stands for it
    fall = (first + second) / 2
    strobe_times = np.concatenate(([0.0], first + edge_time, [fall, fall + 60e-12], second + edge_time))
    strobe_values = np.concatenate(([edge_value[0]], edge_value, [edge_value[-1], edge_value[0]], edge_value))

    tap_time, rising, falling = (np.asarray(part, dtype=float) for part in tap)
    start = second + crossing + tap_time[0]
    if start <= fall + 60e-12:
        raise SpiceError(f"tap edge at {crossing:.3e} s would start before the first strobe has fallen")
    tap_times = np.concatenate(([0.0, 0.2e-9], second + crossing + tap_time))

    stop = second + APERTURE_READ + 0.1e-9
    return "\n".join([
        "* aperture of one flip-flop, a recorded tap edge crossing at a set time after the strobe",
        header_text,
        f".include {netlist}",
        f".include {STDCELLS}",
        "* trapezoidal steps of at most 5 ps bisect the same aperture as Gear steps of 2 ps in 40% less time",
        ".option method=trap reltol=1e-4",
        "* the rail ramps up from zero, so the run needs no operating point",
        "Vdd vdd_core 0 pwl(0 0 0.2n {vdd})",
        pwl_source("strobe", "strobe_source", "0", strobe_times, strobe_values),
        pwl_source("n", "n_source", "0", tap_times, np.concatenate(([0.0, rising[0]], rising))),
        pwl_source("i", "i_source", "0", tap_times, np.concatenate(([0.0, falling[0]], falling))),
        "* small against the drivers, so the recorded edges reach the flip-flop as they were",
        "Rstrobe strobe_source strobe 100",
        "Rn n_source n 100",
        "Ri i_source i 100",
        "Xff n i strobe q vdd_core 0 saff",
        "* q loaded as in the whole-core cycles",
        "Xload q_b q vdd_core 0 sg13g2_inv_4",
        ".control",
        "save v(q) v(strobe) v(n) v(i)",
        f"tran 5p {stop:.4g} uic",
        f"wrdata {output} v(q) v(strobe) v(n) v(i)",
        ".endc",
        ".end",
    ]) + "\n"


def probe(name, top=""):
    return f"v({top}{name})"


# Two solver settings for the launch and whole-core decks, each a solver line and the largest step.
# xtrtol keeps trtol at 7 in decks with d_cosim, where ngspice would drop it to 1.
Numerics = namedtuple("Numerics", "solver step")
# Trapezoidal steps of at most 5 ps: halving them to 2.5 ps left 14 of the 15 whole-core codes at the five
# staircase levels and three corners unchanged and moved one by 1 LSB (65 to 66 at 1.05 V typical, make
# model-halving). The model testbench fits the model from launches run this way and compares it with
# whole-core cycles run this way.
CONVERGED = Numerics(".option klu method=trap reltol=1e-3 xtrtol=7", "5p")
# Gear with steps of at most 20 ps takes 2.4 times less CPU time than CONVERGED but reads every stage
# about 4% slow at the top of the range (47.14 against 45.27 ps at 1.20 V typical), so whole-core codes
# there read up to 4 LSB low. The other command testbenches run it in CI, which can't afford the
# converged setting for all of them; make converged-runs runs them on CONVERGED for the datasheet.
COARSE = Numerics(".option klu method=gear reltol=1e-3 xtrtol=7", "20p")


def bench_numerics():
    """The setting of the testbenches other than the model's: COARSE, or CONVERGED with BENCH_NUMERICS=converged."""
    choice = os.environ.get("BENCH_NUMERICS", "coarse")
    if choice not in ("coarse", "converged"):
        raise SpiceError(f"BENCH_NUMERICS is {choice!r}, not coarse or converged")
    return CONVERGED if choice == "converged" else COARSE


TAP_LOAD = Path(__file__).resolve().parent / "tap_load.spice"


# nodes of the tap-load subcircuit; every other node of the idle flip-flop is static during a launch
TAP_LOAD_NODES = {"inp", "inn", "inner_set", "inner_reset", "tail", "vdd", "vss"}


def extracted_tap_capacitors(netlist):
    """Capacitors on inp and inn in the flip-flop subcircuit of the netlist, the other plate moved to vss where
    the tap-load subcircuit has no such node; none for a schematic flip-flop."""
    return list(_tap_capacitor_lines(str(netlist)))


# read once a netlist, because a testbench writes many launch decks on the same one
@functools.lru_cache
def _tap_capacitor_lines(netlist):
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "saff"]:
            inside = True
        elif inside and words[:1] and words[0].lower().startswith(".ends"):
            break
        elif inside and len(words) == 4 and words[0][0] in "Cc" and {"inp", "inn"} & set(words[1:3]):
            plates = [node if node in TAP_LOAD_NODES else "vss" for node in words[1:3]]
            if plates[0] != plates[1]:
                lines.append(f"{words[0]} {plates[0]} {plates[1]} {words[3]}")
    return tuple(lines)


def tap_load_subcircuit(netlist):
    """The devices of one idle flip-flop that touch its taps, with the wiring that its extraction puts on them.

    With that wiring the devices drop the kit's pre-layout allowance, as the extracted devices do, which would
    otherwise count the overlap capacitance twice."""
    text = TAP_LOAD.read_text().rstrip().splitlines()
    end = text.index(".ends saff_tap_load")
    wiring = extracted_tap_capacitors(netlist)
    devices = [line + " pre_layout=0" if wiring and line.startswith("X") else line for line in text[:end]]
    return devices + wiring + text[end:]


def tap_loads(kind, netlist):
    """Deck lines that load every tap: the idle flip-flop bank, or only the devices of each flip-flop that touch its taps."""
    if kind == "bank":
        return [instance("bank", names("i") + names("n") + ["strobe_idle"] * (TAPS + 1) + names("q") + ["vdd_core", "0"],
                         "saff_bank")]
    if kind == "taps":
        return tap_load_subcircuit(netlist) + [f"Xtap{k} n{k} i{k} vdd_core 0 saff_tap_load" for k in range(1, TAPS + 1)]
    raise SpiceError(f"unknown tap load {kind!r}")


def launch_deck(header_text, netlist, probes, high_phase, stop, loads="taps", numerics=None):
    """rx and line with tap loads, clocked once; probes are saved to launch.txt.

    loads is "taps", the devices of each idle flip-flop that touch its taps, or "bank", the whole idle bank.
    numerics is COARSE or CONVERGED, by default the testbenches' setting."""
    numerics = numerics or bench_numerics()
    saved = " ".join(probe(name) for name in probes)
    return "\n".join([
        f"* one launch of rx and line with {'the idle flip-flop bank' if loads == 'bank' else 'tap loads'}",
        header_text,
        f".include {netlist}",
        f".include {STDCELLS}",
        numerics.solver,
        "* rails ramp up from zero, so the run starts from power-up and needs no operating point",
        "Vdd vdd_core 0 pwl(0 0 0.2n {vdd})",
        "Vmon vmon_rail 0 pwl(0 0 0.2n {vmon})",
        "Vstrobe strobe_idle 0 0",
        "Vclk clk_source 0 pwl(0 0 {:.4g} 0 {:.4g} {{vdd}} {:.4g} {{vdd}} {:.4g} 0)".format(*clock_times(high_phase)),
        "Rclk clk_source clk_in 50",
        "* strobe_root and clk_logic carry an estimated load of two inverter inputs",
        "Xrx clk_in launch clear strobe_root clk_logic vdd_core 0 rx",
        "Xroot_load root_b strobe_root vdd_core 0 sg13g2_inv_4",
        "Xlogic_load logic_b clk_logic vdd_core 0 sg13g2_inv_4",
        instance("line", ["launch", "clear"] + names("i") + names("n") + ["vmon_rail", "0"], "line"),
        *tap_loads(loads, netlist),
        ".control",
        f"save {saved}",
        f"tran {numerics.step} {stop:.4g} uic",
        f"wrdata launch.txt {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def cycle_deck(header_text, netlist, root, probes, stop, duty=0.5, numerics=None):
    """One normal cycle of the whole core, each q loaded as the logic loads it; probes are saved to cycle.txt.

    duty is clk_in's high time over its 8 ns period, between the 50% crossings of its 100 ps edges, and
    numerics is COARSE or CONVERGED, by default the testbenches' setting."""
    numerics = numerics or bench_numerics()
    if not 0.1 <= duty <= 0.9:
        raise SpiceError(f"clock duty cycle {duty} is outside 0.1 to 0.9")
    width = duty * 8e-9 - 0.1e-9
    saved = " ".join(probe(name, "" if name.startswith("q") or name == "clk_logic" else "xcore.") for name in probes)
    loads = [f"Xload{k} q{k}_b q{k} vdd_core 0 sg13g2_inv_4" for k in range(1, TAPS + 1)]
    return "\n".join([
        "* one normal cycle of the whole core",
        header_text,
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {root}/ip/jamb_tap_core.spice",
        numerics.solver,
        "* rails ramp up from zero, so the run starts from power-up and needs no operating point",
        "Vdd vdd_core 0 pwl(0 0 0.2n {vdd})",
        "Vmon vmon_rail 0 pwl(0 0 0.2n {vmon})",
        f"Vclk clk_source 0 pulse(0 {{vdd}} {(FIRST_EDGE - CLOCK_EDGE / 2) * 1e9:.4g}n 0.1n 0.1n {width * 1e9:.4g}n 8n)",
        "Rclk clk_source clk_in 50",
        instance("core", ["clk_in"] + names("q") + ["clk_logic", "vmon_rail", "vdd_core", "0"], "jamb_tap_core"),
        "* each q carries about five x1 inputs of the synthesised logic, taken as one inv_4",
        *loads,
        ".control",
        f"save {saved}",
        f"tran {numerics.step} {stop:.4g} uic",
        f"wrdata cycle.txt {saved}",
        ".endc",
        ".end",
    ]) + "\n"
