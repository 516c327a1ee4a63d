"""Transfer and staircase plots of the datasheet, from the figures that a sign-off run printed."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["slow", "typical", "fast"]
COLOURS = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}
STAIRCASE_RAILS = [0.80, 0.85, 0.95, 1.05, 1.20, 1.05, 1.05, 1.00, 1.00]
FIGURE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*(-?[0-9.eE+-]+)\s*$")


def figures(folder):
    """Every 'name = number' line of a run folder's logs."""
    found = {}
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise FileNotFoundError(f"{folder}: no logs")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def rail(name):
    """code_0v875 -> 0.875."""
    return float(name.rsplit("_", 1)[-1].replace("v", "."))


def series(values, prefix):
    pairs = sorted((rail(name), value) for name, value in values.items()
                   if name.startswith(prefix) and re.fullmatch(r"\d+v\d+", name[len(prefix):]))
    if not pairs:
        raise KeyError(f"no figures named {prefix}*")
    return [x for x, _ in pairs], [y for _, y in pairs]


def transfer_plot(run, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner in CORNERS:
        model = figures(run / "model" / corner)
        transfer = figures(run / "transfer" / corner)
        colour = COLOURS[corner]
        axes.plot(*series(model, "model_code_"), "-", color=colour, label=f"{corner}, model")
        axes.plot(*series(transfer, "code_"), "o", color=colour, mfc="none", label=f"{corner}, tap crossings")
        axes.plot(*series(model, "level_core_"), "x", color=colour, ms=8, label=f"{corner}, whole core")
    axes.set_xlabel("vmon (V)")
    axes.set_ylabel("code (LSB)")
    axes.set_ylim(0, 128)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


def staircase_plot(run, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    cycles = list(range(1, len(STAIRCASE_RAILS) + 1))
    for corner in CORNERS:
        values = figures(run / "staircase" / corner)
        codes = [values[f"code_cycle{cycle}"] for cycle in cycles]
        axes.step(cycles, codes, where="mid", color=COLOURS[corner], label=corner)
    rails = axes.twinx()
    rails.step(cycles, STAIRCASE_RAILS, where="mid", color="grey", linestyle=":", label="vmon")
    rails.set_ylabel("vmon (V)")
    axes.set_xlabel("cycle")
    axes.set_ylabel("registered code (LSB)")
    axes.set_ylim(0, 128)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jamb_tap/spec")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    try:
        transfer_plot(run, out / "transfer.png")
        staircase_plot(run, out / "staircase.png")
    except (OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
