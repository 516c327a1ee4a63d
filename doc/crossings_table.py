#!/usr/bin/env python3
"""Markdown table of the last make crossings run: python3 doc/crossings_table.py [build/signoff/crossings]"""

import re
import sys
import tomllib
from pathlib import Path

# crossing sets in the order of make crossings, with the configuration that holds their corners
SETS = [
    ("slow_low_rail", "slow, low rail"),
    ("fast_low_rail", "fast, low rail"),
    ("passives", None),
    ("skewed", None),
    ("high_rail", "vmon over vdd"),
]
STROBE_SETS = {"skewed": "skewed_strobe", "high_rail": "high_rail_strobe"}
PASSIVES = {"wcs": "wcs", "bcs": "bcs", None: "typ"}

COLUMNS = [
    ("stage", "stage_delay_ps", "{:.1f}"),
    ("rx_unit", "dcd_ps", "{:.1f}"),
    ("rx_unit", "clear_after_leaf_ns", "{:.2f}"),
    ("rx_unit", "line_idle_margin_ns", "{:.2f}"),
    ("strobe_unit", "insertion_ps", "{:.0f}"),
    ("saff_unit", "decide_passed_ps", "{:.0f}"),
    ("saff_unit", "decide_boundary_ps", "{:.0f}"),
]
HEADER = ("| Crossing | Process, passives, temp, vdd, vmon | Stage (ps) | DCD (ps) | Clear after leaf (ns) "
          "| Restore margin (ns) | Strobe insertion (ps) | Passed tap decided (ps) | Boundary decided (ps) "
          "| q, hold errors |")


def figures(log):
    """the last value printed under each name in a run log"""
    if not log.is_file():
        return {}
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log.read_text(), re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def corners(name):
    data = tomllib.loads(Path(f"signoff/crossings/{name}.toml").read_text())
    return data["corner"]


def label(set_name, title, corner):
    if title:
        return title
    process, temp = corner["process"], corner["temp"]
    if set_name == "passives":
        return f"{process} with {corner.get('res')}"
    return process + {27: "", -20: ", cold"}.get(temp, ", hot")


def table(folder):
    rows = [HEADER, "|" + "---|" * 10]
    missing = 0
    for set_name, title in SETS:
        for corner in corners(set_name):
            name = corner["name"]
            cells = []
            for bench, figure, form in COLUMNS:
                sets = [set_name, STROBE_SETS.get(set_name)] if bench == "strobe_unit" else [set_name]
                value = None
                for where in filter(None, sets):
                    value = figures(folder / where / "spec" / bench / name / "run.log").get(figure, value)
                cells.append("" if value is None else form.format(value))
            run = figures(folder / set_name / "spec" / "saff_unit" / name / "run.log")
            if "q_errors" in run and "hold_errors" in run:
                cells.append(f"{run['q_errors']:.0f}, {run['hold_errors']:.0f}")
            else:
                cells.append("")
                missing += 1
            where = (f"{corner['process']}, {PASSIVES[corner.get('res')]}, {corner['temp']} C, "
                     f"{corner['vdd']:.2f} V, {corner['params']['vmon']:.2f} V")
            rows.append(f"| {label(set_name, title, corner)} | {where} | " + " | ".join(cells) + " |")
    return "\n".join(rows), missing


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/crossings")
    text, missing = table(folder)
    print(text)
    if missing:
        print(f"crossings_table: {missing} crossings have no flip-flop result", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
