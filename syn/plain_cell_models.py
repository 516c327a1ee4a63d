"""Copy the kit's Verilog cell models with plain module paths, one per input and output, for Icarus gate-level runs with SDF delays."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
MODELS = "sg13g2_stdcell.v"

# Icarus rounds annotated delays to the cell module's precision, which is 10 ps in the kit
KIT_TIMESCALE = "`timescale 1ns/10ps"
TIMESCALE = "`timescale 1ns/1ps"

MODULE = re.compile(r"^module\s+(\w+)\b.*?^endmodule", re.M | re.S)
SPECIFY = re.compile(r"(^[ \t]*)specify\b(.*?)\bendspecify", re.M | re.S)
PATH = re.compile(r"\(\s*(?:(?:posedge|negedge)\s+)?(\w+)\s*(=>|\*>)\s*"
                  r"(?:\(\s*(\w+)\s*(?:[+-]?:[^()]*)?\)|(\w+))\s*\)\s*=\s*\([^()]*\)")


class ModelError(Exception):
    pass


def without_condition(statement, module):
    """The path of a statement, with an if or ifnone condition taken off."""
    if statement.startswith("ifnone"):
        return statement[len("ifnone"):].strip()
    if not re.match(r"if\s*\(", statement):
        return statement
    depth = 0
    for position in range(statement.index("("), len(statement)):
        depth += statement[position] == "("
        depth -= statement[position] == ")"
        if depth == 0:
            return statement[position + 1:].strip()
    raise ModelError(f"{module}: unbalanced condition in '{statement}'")


def parse_specify(body, module):
    """Input and output pairs of the module paths, in order, and the timing checks as written."""
    pairs, checks = [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if statement.startswith("$"):
            checks.append(statement + ";")
            continue
        statement = without_condition(statement, module)
        path = PATH.fullmatch(statement)
        if not path:
            raise ModelError(f"{module}: path not understood in '{statement}'")
        source, kind, output = path.group(1), path.group(2), path.group(3) or path.group(4)
        if kind != "=>":
            raise ModelError(f"{module}: full path '{statement}' has no plain form")
        if (source, output) not in pairs:
            pairs.append((source, output))
    return pairs, checks


def plain_specify(pairs, checks, indent):
    lines = [f"{indent}specify"]
    lines += [f"{indent}\t({source} => {output}) = (0.0, 0.0);" for source, output in pairs]
    lines += [f"{indent}\t{check}" for check in checks]
    lines.append(f"{indent}endspecify")
    return "\n".join(lines)


def plain_models(text):
    """The model text with every specify block rewritten, and each module's plain paths."""
    paths = {}

    def module(match):
        name = match.group(1)
        blocks = list(SPECIFY.finditer(match.group(0)))
        if len(blocks) > 1:
            raise ModelError(f"{name} has {len(blocks)} specify blocks")
        paths[name] = []
        if not blocks:
            return match.group(0)
        pairs, checks = parse_specify(blocks[0].group(2), name)
        paths[name] = pairs
        block = blocks[0]
        source = match.group(0)
        return source[:block.start()] + plain_specify(pairs, checks, block.group(1)) + source[block.end():]

    rewritten = MODULE.sub(module, text)
    if not paths:
        raise ModelError("no module found")
    return rewritten, paths


def module_paths(text):
    """Input and output pairs of each module's paths in a model file, conditions and edges aside."""
    return plain_models(text)[1]


def write_copy(kit, out):
    kit, out = Path(kit), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in KIT_FILES:
        try:
            text = (kit / name).read_text()
        except OSError as error:
            raise ModelError(f"{kit / name} can't be read: {error}") from error
        if name == MODELS:
            if KIT_TIMESCALE not in text:
                raise ModelError(f"{kit / name} does not set {KIT_TIMESCALE}")
            text, paths = plain_models(text.replace(KIT_TIMESCALE, TIMESCALE))
        (out / name).write_text(text)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder for the copied models")
    parser.add_argument("--kit", help="folder of the kit's Verilog models")
    arguments = parser.parse_args(argv)
    kit = arguments.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("plain_cell_models: PDK_ROOT is not set and no --kit folder was given")
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    try:
        paths = write_copy(kit, arguments.out)
    except ModelError as error:
        sys.exit(f"plain_cell_models: {error}")
    print(f"modules = {len(paths)}")
    print(f"plain_paths = {sum(len(pairs) for pairs in paths.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
