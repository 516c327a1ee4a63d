import importlib.util
import sys

import gdstk
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
from shapes import ACTIV, METAL, POLY, box, contact  # noqa: E402

spec = importlib.util.spec_from_file_location("antenna", ROOT / "layout" / "antenna.py")
antenna = importlib.util.module_from_spec(spec)
spec.loader.exec_module(antenna)


def gate_on_wire(path, wire_length):
    """one minimum NMOS gate whose poly pad carries a Metal1 wire of the given length"""
    cell = gdstk.Cell("gate_on_wire")
    box(cell, ACTIV, 0, 0, 1.0, 0.3)
    box(cell, POLY, 0.435, -0.18, 0.565, 0.8)
    box(cell, POLY, 0.35, 0.5, 0.65, 0.8)
    contact(cell, 0.5, 0.65)
    box(cell, METAL[1], 0.4, 0.55, 0.6 + wire_length, 0.75)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return path


def test_long_wire_on_a_gate_is_an_item(tmp_path):
    # 20 um of Metal1 on a 0.3 x 0.13 um gate: a ratio near 100, the deck's Ant.b limit is 200
    short = gate_on_wire(tmp_path / "short.gds", 20.0)
    # 600 um: a ratio near 3000
    long = gate_on_wire(tmp_path / "long.gds", 600.0)
    assert antenna.run(short, tmp_path / "short") == {}
    found = antenna.run(long, tmp_path / "long")
    assert sum(found.values()) > 0 and all(rule.startswith("Ant.") for rule in found)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.run(tmp_path / "absent.gds", tmp_path / "absent")


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(antenna, "DECK", tmp_path / "nokit" / "run_drc.py")
    with pytest.raises(antenna.AntennaError):
        antenna.run(gate_on_wire(tmp_path / "short.gds", 20.0), tmp_path / "run")


@pytest.mark.parametrize("text", ["", "<report-database><categories/></report-database>", "not xml"])
def test_unreadable_report_fails(tmp_path, text):
    report = tmp_path / "block_antenna.lyrdb"
    report.write_text(text)
    with pytest.raises(antenna.AntennaError):
        antenna.items(report)


def test_main_fails_on_any_item(tmp_path, capsys):
    long = gate_on_wire(tmp_path / "long.gds", 600.0)
    sys.argv = ["antenna.py", str(tmp_path / "runs"), str(long)]
    assert antenna.main() == 1
    assert "antenna long:" in capsys.readouterr().out
