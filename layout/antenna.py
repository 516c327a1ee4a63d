#!/usr/bin/env python3
"""Kit antenna deck on drawn blocks: python3 layout/antenna.py RUN_DIR BLOCK.gds ..."""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(Exception):
    pass


def items(report):
    """antenna items of a KLayout report database, by rule"""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"{report}: unreadable report ({error})") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"{report}: not a report database with categories and items")
    rules = [category.findtext("name") for category in root.iter("category")]
    if not any(rule and rule.startswith("Ant.") for rule in rules):
        raise AntennaError(f"{report}: no antenna rule was run")
    found = {}
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        found[rule] = found.get(rule, 0) + 1
    return found


def run(gds, folder):
    if not DECK.is_file():
        raise AntennaError(f"no antenna deck at {DECK}")
    if not gds.is_file():
        raise AntennaError(f"no layout at {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()

    # one thread: the deck otherwise takes every core
    command = [os.environ.get("PYTHON_EXE", "python3"), str(DECK), f"--path={gds}", "--antenna_only",
               "--mp=1", "--density_thr=1", f"--run_dir={folder}"]
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    # the deck exits with 1 when it finds items, and with other codes when it fails
    if result.returncode not in (0, 1):
        raise AntennaError(f"{gds.name}: the deck exited with {result.returncode} (see {folder / 'run.log'})")
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{gds.name}: expected one antenna report in {folder}, found {len(reports)}")
    found = items(reports[0])
    if result.returncode == 1 and not found:
        raise AntennaError(f"{gds.name}: the deck failed but its report has no item (see {folder / 'run.log'})")
    return found


def main():
    if len(sys.argv) < 3:
        print(__doc__.strip())
        return 2
    out = Path(sys.argv[1])
    status = 0
    for name in sys.argv[2:]:
        gds = Path(name)
        try:
            found = run(gds, out / gds.stem)
        except AntennaError as error:
            print(f"antenna {gds.stem}: FAIL, {error}")
            status = 1
            continue
        total = sum(found.values())
        detail = ", ".join(f"{rule} {count}" for rule, count in sorted(found.items()))
        print(f"antenna {gds.stem}: {total} items" + (f" ({detail})" if detail else ""))
        if total:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
