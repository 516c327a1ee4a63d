"""Late boundary tap against the routed logic: q[k] swept across the register edge in Icarus with SDF delays at the slow and the fast Liberty, and the codes read 2.8 ns after each edge."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "syn"))

from plain_cell_models import ModelError, module_paths  # noqa: E402

DESIGN = "jamb_tap_logic"
RESULTS = Path("results") / "ihp-sg13g2" / DESIGN / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
MODEL_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
BENCH = ROOT / "tests" / "logic" / "late_tap.sv"
SDF_SCRIPT = ROOT / "syn" / "write_sdf.tcl"
REGISTER_INCLUDE = "register_inputs.svh"
SHOWN = 5

# vvp reports annotation trouble on these lines and carries on
ANNOTATION_TROUBLE = re.compile(r"^(?:SDF ERROR|SDF WARNING|VPI error|.*sorry:).*$", re.M)
# Icarus says this once for every timing check of the models, which it drops
TIMING_CHECK_NOTE = "warning: Timing checks are not supported"

READ = re.compile(
    r"read (single|pair) (rise|fall) k=(\d+) t=(\d+) edge=([12]) before=(\d+) after=(\d+) target=(\d+) "
    r"code=(\d+) up=([01]) down=([01]) clock_to_code=(\d+:\d+|-) clock_to_flags=(\d+:\d+|-) q_to_register=(\d+:\d+|-)")
END = re.compile(r"end reads=(\d+) late_output_changes=(\d+)")

Read = namedtuple("Read", "kind direction k t edge before after target code up down clock_to_code clock_to_flags q_to_register")


class LateTapError(Exception):
    pass


# sdf as nested lists

TOKEN = re.compile(r'\s*(\(|\)|"(?:[^"\\]|\\.)*"|(?:[^\s()"\\]|\\.)+)')


def parse_sdf(text):
    stack = [[]]
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LateTapError(f"SDF can't be read near character {position}")
        token = match.group(1)
        position = match.end()
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise LateTapError("SDF closes more parentheses than it opens")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise LateTapError("SDF is not one DELAYFILE")
    return stack[0][0]


def format_sdf(node, depth=0):
    if isinstance(node, str):
        return node
    if all(isinstance(item, str) for item in node) or node[0] in ("IOPATH", "INTERCONNECT"):
        return "(" + " ".join(format_sdf(item) for item in node) + ")"
    inner = "\n".join(" " * (depth + 1) + format_sdf(item, depth + 1) for item in node[1:])
    return f"({node[0]}\n{inner}\n{' ' * depth})"


def triple(atom):
    """Minimum, typical and maximum of an SDF value, with the typical value taken from the maximum when left out."""
    parts = atom.split(":")
    if len(parts) == 1:
        parts = parts * 3
    if len(parts) != 3 or not parts[0] or not parts[2]:
        raise LateTapError(f"SDF value '{atom}' is not a min:typ:max triple")
    try:
        low, high = float(parts[0]), float(parts[2])
        middle = float(parts[1]) if parts[1] else high
    except ValueError as error:
        raise LateTapError(f"SDF value '{atom}' is not a number") from error
    return (low, middle, high)


def delays(values):
    """Triples of the delay fields of an IOPATH or INTERCONNECT; None where a field is empty."""
    result = []
    for value in values:
        if not isinstance(value, list) or len(value) > 1:
            raise LateTapError(f"SDF delay {value} is not one value in parentheses")
        result.append(triple(value[0]) if value else None)
    return result


def widest(first, second):
    if len(first) != len(second):
        raise LateTapError("SDF arcs of one cell pin pair give different numbers of delays")
    merged = []
    for one, other in zip(first, second):
        if one is None or other is None:
            merged.append(one or other)
        else:
            merged.append(tuple(max(a, b) for a, b in zip(one, other)))
    return merged


def written(fields):
    return ["()" if field is None else "(" + ":".join(f"{value:.4f}" for value in field) + ")" for field in fields]


def header_filled(node):
    """Header entries such as VOLTAGE with the typical value filled in."""
    def fill(atom):
        quoted = atom.startswith('"')
        bare = atom.strip('"')
        if re.fullmatch(r"[-\d.]*:[-\d.]*:[-\d.]*", bare):
            low, middle, high = bare.split(":")
            bare = f"{low}:{middle or high}:{high}"
        return f'"{bare}"' if quoted else bare
    return [node[0]] + [fill(item) for item in node[1:]]


def pin_of(name):
    """Instance and pin of a hierarchical pin name, or None and the name for a port of the design."""
    parts = re.split(r"(?<!\\)/", name)
    if len(parts) == 1:
        return None, name
    if len(parts) != 2:
        raise LateTapError(f"SDF pin {name} is not on a cell of the flat netlist")
    return parts[0].replace("\\", ""), parts[1]


def cell_arcs(cell):
    """Cell type, instance and the merged IOPATH delays of one CELL entry."""
    celltype = instance = None
    arcs = {}
    for entry in cell[1:]:
        if entry[0] == "CELLTYPE":
            celltype = entry[1].strip('"')
        elif entry[0] == "INSTANCE":
            instance = entry[1].replace("\\", "") if len(entry) > 1 else ""
        elif entry[0] == "TIMINGCHECK":
            continue
        elif entry[0] == "DELAY":
            for block in entry[1:]:
                if block[0] != "ABSOLUTE":
                    raise LateTapError(f"SDF {block[0]} delays are not read")
                for arc in block[1:]:
                    if arc[0] == "COND":
                        arc = arc[-1]
                    if arc[0] == "INTERCONNECT":
                        arcs.setdefault("interconnect", []).append((arc[1], arc[2], delays(arc[3:])))
                        continue
                    if arc[0] != "IOPATH":
                        raise LateTapError(f"SDF {arc[0]} entries are not read")
                    source = arc[1]
                    if isinstance(source, list):
                        if len(source) != 2 or source[0] not in ("posedge", "negedge"):
                            raise LateTapError(f"SDF IOPATH input {source} not understood")
                        source = source[1]
                    key = (source, arc[2])
                    fields = delays(arc[3:])
                    arcs[key] = widest(arcs[key], fields) if key in arcs else fields
        else:
            raise LateTapError(f"SDF {entry[0]} entries are not read")
    if celltype is None or instance is None:
        raise LateTapError("SDF CELL without CELLTYPE or INSTANCE")
    return celltype, instance, arcs


def plain_sdf(text):
    """SDF for the plain-path models: one IOPATH per input and output with the largest delay of its
    conditions and edges, typical values filled, timing checks left out, and wires at the design's
    ports folded into the cell they reach.

    Icarus looks up a wire from a port whose range does not start at bit 0, such as q[127:1], one
    bit off and can't annotate it, so a wire at a port has its larger delay added to every path of
    the cell pin at its other end.
    A wire to a pin without a path, such as a flip-flop's D, stays a wire, and vvp names any it
    can't annotate.
    """
    tree = parse_sdf(text)
    header, cells, interconnects = [], {}, []
    summary = {"arcs": 0, "port_wires": 0}
    for entry in tree[1:]:
        if entry[0] != "CELL":
            header.append(header_filled(entry) if isinstance(entry, list) else entry)
            continue
        celltype, instance, arcs = cell_arcs(entry)
        interconnects += arcs.pop("interconnect", [])
        if instance in cells:
            raise LateTapError(f"SDF has two CELL entries for {instance or 'the design'}")
        cells[instance] = (celltype, arcs)

    wires = []
    for source, sink, fields in interconnects:
        source_instance, source_pin = pin_of(source)
        sink_instance, sink_pin = pin_of(sink)
        if source_instance is not None and sink_instance is not None:
            wires.append((source, sink, fields))
            continue
        if source_instance is None and sink_instance is None:
            raise LateTapError(f"SDF wire {source} to {sink} joins two ports")
        instance, pin, side = (sink_instance, sink_pin, 0) if source_instance is None else (source_instance, source_pin, 1)
        if instance not in cells:
            raise LateTapError(f"SDF wire {source} to {sink} reaches {instance}, which has no CELL entry")
        extra = max(field[2] for field in fields if field is not None)
        arcs = cells[instance][1]
        touched = [key for key in arcs if key[side] == pin]
        if not touched:
            wires.append((source, sink, fields))
            continue
        for key in touched:
            arcs[key] = [None if field is None else tuple(value + extra for value in field) for field in arcs[key]]
        summary["port_wires"] += 1
    if wires and "" not in cells:
        cells[""] = (DESIGN, {})

    lines = [format_sdf(item, 1) if isinstance(item, list) else item for item in header]
    body = []
    for instance, (celltype, arcs) in cells.items():
        paths = []
        if instance == "":
            paths += [["INTERCONNECT", source, sink] + written(fields) for source, sink, fields in wires]
        for (source, output), fields in arcs.items():
            paths.append(["IOPATH", source, output] + written(fields))
            summary["arcs"] += 1
        name = ["INSTANCE"] if instance == "" else ["INSTANCE", re.sub(r"([^\w])", r"\\\1", instance)]
        cell = ["CELL", ["CELLTYPE", f'"{celltype}"'], name]
        if paths:
            cell.append(["DELAY", ["ABSOLUTE"] + paths])
        body.append(format_sdf(cell, 1))
    text = "(DELAYFILE\n" + "\n".join(" " + line for line in lines + body) + "\n)\n"
    return text, summary, {instance: (celltype, set(arcs)) for instance, (celltype, arcs) in cells.items()}


# netlist

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(\s*\.", re.M)
SETUPHOLD = re.compile(r"\$setuphold\s*\(\s*posedge\s+CLK\s*,\s*(?:posedge|negedge)?\s*(\w+)")


def netlist_instances(text):
    """Cell type of every instance of the flat netlist, by name without escapes."""
    instances = {}
    for celltype, name in INSTANCE.findall(text):
        instances[name.lstrip("\\")] = celltype
    if not instances:
        raise LateTapError("netlist has no cell instances")
    return instances


def register_pins(models):
    """Data pins of each rising-edge flip-flop model, from its setup and hold checks."""
    pins = {}
    for match in re.finditer(r"^module\s+(\w+)(.*?)^endmodule", models, re.M | re.S):
        data = sorted(set(SETUPHOLD.findall(match.group(2))))
        if data:
            pins[match.group(1)] = data
    return pins


def register_inputs(instances, pins):
    """Hierarchical names of the flip-flops' data pins under the bench's dut."""
    names = []
    for name, celltype in sorted(instances.items()):
        for pin in pins.get(celltype, []):
            reference = f"\\{name} " if re.search(r"\W", name) else name
            names.append(f"dut.{reference}.{pin}")
    if not names:
        raise LateTapError("netlist has no flip-flop with a data pin")
    return names


def register_include(names):
    return (f"localparam int REGISTERS = {len(names)};\n"
            f"wire [REGISTERS - 1:0] register_inputs = {{\n    "
            + ",\n    ".join(names) + "\n};\n")


def annotation_gaps(sdf_cells, instances, model_paths):
    """Cell paths the SDF gives no delay, and SDF arcs no model path takes."""
    gaps = []
    for name, celltype in instances.items():
        if celltype not in model_paths:
            gaps.append(f"{name}: no model of {celltype}")
            continue
        paths = set(model_paths[celltype])
        sdf_type, arcs = sdf_cells.get(name, (celltype, set()))
        if sdf_type != celltype:
            gaps.append(f"{name}: SDF names {sdf_type}, the netlist {celltype}")
        for source, output in sorted(paths - arcs):
            gaps.append(f"{name}: path {source} to {output} has no SDF delay")
        for source, output in sorted(arcs - paths):
            gaps.append(f"{name}: SDF arc {source} to {output} has no model path")
    for name in sdf_cells:
        if name and name not in instances:
            gaps.append(f"{name}: SDF cell not in the netlist")
    return gaps


# records

def span(text):
    """First and last change after the edge or the flip, in ps."""
    if text == "-":
        return None
    first, last = (int(value) for value in text.split(":"))
    if first > last:
        raise LateTapError(f"delay span {text} runs backwards")
    return first, last


def parse_records(lines):
    """Reads of one run; the closing line must count them."""
    reads, closing = [], None
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if closing is not None:
            raise LateTapError(f"line {number} follows the closing line")
        match = READ.fullmatch(line)
        if match:
            kind, direction, *numbers = match.groups()[:-3]
            spans = (span(value) for value in match.groups()[-3:])
            read = Read(kind, direction, *(int(value) for value in numbers), *spans)
            if (read.q_to_register is None) == (read.kind == "single" and read.edge == 2):
                raise LateTapError(f"line {number} has a q-to-register delay out of place: {line[:120]!r}")
            reads.append(read)
            continue
        match = END.fullmatch(line)
        if not match:
            raise LateTapError(f"line {number} not understood: {line[:120]!r}")
        closing = (int(match.group(1)), int(match.group(2)))
    if closing is None:
        raise LateTapError("no closing line, the run stopped early")
    if closing[0] != len(reads):
        raise LateTapError(f"closing line counts {closing[0]} reads, found {len(reads)}")
    if not reads:
        raise LateTapError("no reads")
    return reads, closing[1]


def read_records(path):
    try:
        with open(path) as lines:
            return parse_records(lines)
    except OSError as error:
        raise LateTapError(f"{path} can't be read: {error}") from error


def code_error(read):
    return min(abs(read.code - read.before), abs(read.code - read.after))


def flag_wrong(read):
    return bool(read.up) != (read.code < read.target) or bool(read.down) != (read.code > read.target)


def sweep_misses(reads):
    """Sweeps whose earliest flip is not taken at the next edge or whose latest flip is."""
    sweeps = {}
    for read in reads:
        if read.edge == 1:
            sweeps.setdefault((read.kind, read.k, read.direction), []).append(read)
    misses = []
    for key, points in sorted(sweeps.items()):
        earliest = min(points, key=lambda read: read.t)
        latest = max(points, key=lambda read: read.t)
        if earliest.code != earliest.after or latest.code != latest.before:
            misses.append(key)
    return misses


def worst_delay(spans, what):
    """Largest of the delays seen, in ps; none seen or a change without delay is a failure."""
    spans = [value for value in spans if value is not None]
    if not spans:
        raise LateTapError(f"no {what} delay was seen")
    shortest = min(first for first, _ in spans)
    if shortest <= 0:
        raise LateTapError(f"a {what} delay of {shortest} ps was seen, the netlist is not annotated")
    return max(last for _, last in spans)


def corner_figures(reads, late_changes):
    errors = [code_error(read) for read in reads]
    misses = sweep_misses(reads)
    if misses:
        kind, k, direction = misses[0]
        raise LateTapError(f"{len(misses)} sweeps miss the register edge, the first {kind} {direction} k={k}")
    return {
        "reads": len(reads),
        "wrong_codes": sum(error > 1 for error in errors),
        "worst_error_lsb": max(errors),
        "flag_errors": sum(flag_wrong(read) for read in reads),
        "settled_errors": sum(read.edge == 2 and read.code != read.after for read in reads),
        "late_output_changes": late_changes,
        "sim_clock_to_code_ns": worst_delay([read.clock_to_code for read in reads], "clock-to-code") / 1000,
        "sim_clock_to_flags_ns": worst_delay([read.clock_to_flags for read in reads], "clock-to-flags") / 1000,
        "sim_q_to_register_ns": worst_delay([read.q_to_register for read in reads], "q-to-register") / 1000,
    }


def total_figures(corners):
    missing = set(LIBERTY) - set(corners)
    if missing:
        raise LateTapError(f"no figures for the {', '.join(sorted(missing))} corner")
    return {
        "reads": sum(figures["reads"] for figures in corners.values()),
        "wrong_codes": sum(figures["wrong_codes"] for figures in corners.values()),
        "worst_error_lsb": max(figures["worst_error_lsb"] for figures in corners.values()),
        "flag_errors": sum(figures["flag_errors"] for figures in corners.values()),
    }


def wrong_examples(reads, count=SHOWN):
    """The worst wrong read of each sweep, for the sweeps with the largest errors."""
    worst = {}
    for read in reads:
        key = (read.kind, read.k, read.direction)
        if code_error(read) > 1 and (key not in worst or code_error(read) > code_error(worst[key])):
            worst[key] = read
    wrong = sorted(worst.values(), key=code_error, reverse=True)
    return [f"{read.kind} {read.direction} k={read.k} t={read.t / 1000:.2f} ns edge {read.edge}: "
            f"code {read.code}, end states {read.before} and {read.after}" for read in wrong[:count]]


# runs

def noted(problems, label, lines):
    """Up to SHOWN lines of one kind of problem, and how many more there were."""
    problems += [f"{label}: {line}" for line in lines[:SHOWN]]
    if len(lines) > SHOWN:
        problems.append(f"{label}: {len(lines) - SHOWN} more")


def run(command, log, environment=None):
    """Run one tool into its log; its CPU time in seconds, or a failure with the log's tail."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    except OSError as error:
        raise LateTapError(f"{command[0]} can't be run: {error}") from error
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        tail = Path(log).read_text().splitlines()[-10:]
        raise LateTapError(f"{command[0]} failed with status {status}, see {log}:\n" + "\n".join(tail))
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, wall


def sta_figures(log):
    figures = {}
    for name, value in re.findall(r"^(clock_to_\w+_ns) = (\S+)$", Path(log).read_text(), re.M):
        figures[name] = float(value)
    for name in ("clock_to_code_ns", "clock_to_flags_ns"):
        if name not in figures:
            raise LateTapError(f"{log} has no {name}")
    return figures


def kit_liberty():
    if "PDK_ROOT" not in os.environ:
        raise LateTapError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def prepare(flow, models, out):
    """Compiled bench and the netlist facts both corners share."""
    results = flow / RESULTS
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise LateTapError(f"{results / name} is missing")
    for name in MODEL_FILES:
        if not (models / name).is_file():
            raise LateTapError(f"{models / name} is missing, build the model copy first")
    model_text = (models / MODEL_FILES[0]).read_text()
    try:
        paths = module_paths(model_text)
    except ModelError as error:
        raise LateTapError(f"models in {models}: {error}") from error
    instances = netlist_instances((results / "6_final.v").read_text())
    (out / REGISTER_INCLUDE).write_text(register_include(register_inputs(instances, register_pins(model_text))))

    compile_log = out / "compile.log"
    cpu, _ = run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", "late_tap", "-I", str(out),
                  "-o", str(out / "late_tap.vvp"), *(str(models / name) for name in MODEL_FILES),
                  str(results / "6_final.v"), str(BENCH)], compile_log)
    trouble = [line for line in compile_log.read_text().splitlines()
               if line.strip() and TIMING_CHECK_NOTE not in line]
    return results, instances, paths, trouble, cpu


def run_corner(corner, results, instances, paths, out, problems):
    """Figures of one Liberty corner, its timing from OpenSTA, its reads and its CPU time; annotation
    gaps and simulator complaints go to problems before the reads are judged."""
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, RESULTS=str(results), LIBERTY=str(kit_liberty() / LIBERTY[corner]),
                       SDF=str(folder / "sta.sdf"))
    sta_cpu, _ = run(["sta", "-no_splash", "-threads", "1", "-exit", str(SDF_SCRIPT)], folder / "sta.log", environment)
    text, summary, sdf_cells = plain_sdf((folder / "sta.sdf").read_text())
    (folder / "plain.sdf").write_text(text)
    noted(problems, f"{corner} annotation", annotation_gaps(sdf_cells, instances, paths))

    records = folder / "records.txt"
    records.unlink(missing_ok=True)
    sim_log = folder / "sim.log"
    command = ["vvp", "-n", str(out / "late_tap.vvp"), f"+sdf={folder / 'plain.sdf'}", f"+records={records}"]
    sim_cpu, wall = run(command, sim_log)
    noted(problems, f"{corner} simulation", ANNOTATION_TROUBLE.findall(sim_log.read_text()))

    reads, late_changes = read_records(records)
    figures = corner_figures(reads, late_changes)
    figures.update({
        "annotated_arcs": summary["arcs"],
        "port_wires_folded": summary["port_wires"],
        "sim_cpu_s": round(sim_cpu, 1),
        "sim_wall_s": round(wall, 1),
    })
    return figures, sta_figures(folder / "sta.log"), reads, sta_cpu + sim_cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flow", nargs="?", default="build/flow", help="flow folder with the routed netlist")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/late_tap"), help="output folder")
    parser.add_argument("--models", default="build/gatesim", help="folder of the plain-path cell models")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    problems = []
    start = time.monotonic()
    try:
        results, instances, paths, compile_trouble, cpu = prepare(Path(arguments.flow), Path(arguments.models), out)
        noted(problems, "compile", compile_trouble)
        corners, timing = {}, {}
        for corner in LIBERTY:
            corners[corner], timing[corner], reads, corner_cpu = run_corner(corner, results, instances, paths, out,
                                                                            problems)
            cpu += corner_cpu
            for example in wrong_examples(reads):
                print(f"{corner} wrong code: {example}")
        totals = total_figures(corners)
    except LateTapError as error:
        print(f"late_tap: {error}", file=sys.stderr)
        for problem in problems:
            print(f"late_tap: {problem}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        for name, value in figures.items():
            print(f"{corner}_{name} = {value}")
    for name, value in totals.items():
        print(f"{name} = {value}")
    print(f"clock_to_code_ns = {timing['slow']['clock_to_code_ns']:.3f}")
    print(f"clock_to_flags_ns = {timing['slow']['clock_to_flags_ns']:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    for problem in problems:
        print(f"late_tap: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
