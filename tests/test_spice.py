import numpy as np
import pytest

import spice
from waves import crossings

HEADER = """* typical
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
.param vmon=1.0
"""


def test_header_replacements(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = spice.header(path, vmon=0.85, vdd=1.08, temp=-20, process="ss", mismatch=True, seed=7)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_tt" in text
    assert ".param vmon=0.85" in text and ".param vdd=1.08" in text
    assert ".temp -20" in text and ".option seed=7" in text


def test_header_keeps_the_corner_by_default(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("mos_tt\n.lib /kit/cornerMOShv", "mos_ff\n.lib /kit/cornerMOShv"))
    assert ".lib /kit/cornerMOSlv.lib mos_ff_mismatch" in spice.header(path, mismatch=True)


def test_header_without_mos_section_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n")
    with pytest.raises(spice.SpiceError):
        spice.header(path)


def test_setting_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.setting("DIR")


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "broken", "* broken deck\nX1 a b nosuchcell\n.end\n")


def deck_points(deck, name):
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"V{name} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    numbers = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_pwl_source_wraps_and_keeps_every_point():
    times = [k * 1e-11 for k in range(40)]
    values = [0.03 * k for k in range(40)]
    text = spice.pwl_source("n", "n_source", "0", times, values)
    lines = text.splitlines()
    assert lines[0].startswith("Vn n_source 0 pwl(") and lines[-1].endswith(")")
    assert all(line.startswith("+") for line in lines[1:]) and all(len(line) <= 100 for line in lines)
    time, value = deck_points(text, "n")
    assert time == pytest.approx(times) and value == pytest.approx(values)


@pytest.mark.parametrize("times, values", [([0, 1e-9, 1e-9], [0, 1, 1]), ([0, 2e-9, 1e-9], [0, 1, 1]), ([0, 1e-9], [0, 1, 1])])
def test_pwl_source_rejects_bad_points(times, values):
    with pytest.raises(spice.SpiceError):
        spice.pwl_source("n", "n_source", "0", times, values)


def aperture_edges():
    time = np.linspace(-0.4e-9, 0.6e-9, 101)
    strobe = (time, np.clip(0.6 + time / 50e-12 * 0.6, 0.0, 1.2))
    tap = (time, np.clip(0.45 + time / 80e-12 * 0.9, 0.0, 0.9), np.clip(0.45 - time / 40e-12 * 0.9, 0.0, 0.9))
    return strobe, tap


@pytest.mark.parametrize("crossing", [-0.3e-9, 0.15e-9, 0.9e-9])
def test_aperture_deck_places_the_edges(crossing):
    strobe, tap = aperture_edges()
    deck = spice.aperture_deck("* header\n", "cells.spice", strobe, tap, crossing, "step1.txt")
    first, second = spice.APERTURE_STROBES
    time, value = deck_points(deck, "strobe")
    assert crossings(time, value, 0.6) == pytest.approx([first, second], abs=1e-14)
    assert crossings(time, value, 0.6, rising=False).size == 1
    n_time, n_value = deck_points(deck, "n")
    i_time, i_value = deck_points(deck, "i")
    assert np.array_equal(n_time, i_time)
    assert crossings(n_time, n_value - i_value, 0.0) == pytest.approx([second + crossing], abs=1e-14)
    assert "wrdata step1.txt v(q)" in deck and "Xff n i strobe q vdd_core 0 saff" in deck


def test_aperture_deck_refuses_a_tap_edge_over_the_first_strobe():
    strobe, tap = aperture_edges()
    with pytest.raises(spice.SpiceError):
        spice.aperture_deck("* header\n", "cells.spice", strobe, tap, -1.0e-9, "step1.txt")


EXTRACTED_SAFF = """.subckt saff inp inn strobe q vdd vss
X0 tail inn inner_reset vss sg13_lv_nmos w=0.8u l=0.13u
Cw0 inn inner_reset 7.13e-18
Cw1 inn inp 5.898e-17
Cw2 inp set_b 5e-18
Cw3 inn vss 2.8236e-16
Cw4 strobe vss 1e-15
.ends saff
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_SAFF)
    return str(path)


def test_launch_and_cycle_decks_take_the_coarse_solver_unless_told(cells):
    for deck in (spice.launch_deck("* header\n", cells, ["launch"], 4e-9, 6.6e-9),
                 spice.cycle_deck("* header\n", "cells.spice", "/root", ["launch"], 7.5e-9)):
        assert ".option klu method=gear reltol=1e-3 xtrtol=7" in deck and "tran 20p " in deck
    for deck in (spice.launch_deck("* header\n", cells, ["launch"], 4e-9, 6.6e-9, numerics=spice.CONVERGED),
                 spice.cycle_deck("* header\n", "cells.spice", "/root", ["launch"], 7.5e-9, numerics=spice.CONVERGED)):
        assert ".option klu method=trap reltol=1e-3 xtrtol=7" in deck and "tran 5p " in deck
        assert "method=gear" not in deck and "tran 20p " not in deck


def test_testbench_setting_follows_bench_numerics(cells, monkeypatch):
    monkeypatch.setenv("BENCH_NUMERICS", "converged")
    assert "tran 5p " in spice.launch_deck("* header\n", cells, ["launch"], 4e-9, 6.6e-9)
    assert "tran 5p " in spice.cycle_deck("* header\n", "cells.spice", "/root", ["launch"], 7.5e-9)
    assert "tran 20p " in spice.cycle_deck("* header\n", "cells.spice", "/root", ["launch"], 7.5e-9,
                                            numerics=spice.COARSE)
    monkeypatch.setenv("BENCH_NUMERICS", "fine")
    with pytest.raises(spice.SpiceError):
        spice.launch_deck("* header\n", cells, ["launch"], 4e-9, 6.6e-9)


def test_children_cpu_counts_a_finished_simulation_only():
    import subprocess
    import sys

    before = spice.children_cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3 * 10**7))"], check=True)
    spent = spice.children_cpu_minutes() - before
    assert 0.1 / 60 < spent < 30 / 60


def test_launch_deck_loads_every_tap_once(cells):
    taps = spice.launch_deck("* header\n", cells, ["launch"], 4e-9, 6.6e-9)
    assert sum(line.startswith("Xtap") for line in taps.splitlines()) == spice.TAPS
    assert "Xtap1 n1 i1 vdd_core 0 saff_tap_load" in taps and "saff_bank" not in taps
    bank = spice.launch_deck("* header\n", cells, ["launch"], 4e-9, 6.6e-9, loads="bank")
    assert "Xtap" not in bank and bank.count("strobe_idle") == spice.TAPS + 2


def test_unknown_tap_load_fails(cells):
    with pytest.raises(spice.SpiceError):
        spice.launch_deck("* header\n", cells, ["launch"], 4e-9, 6.6e-9, loads="nothing")


def test_tap_load_takes_the_extracted_tap_wiring(cells):
    lines = spice.tap_load_subcircuit(cells)
    assert lines[-1] == ".ends saff_tap_load"
    added = lines[lines.index(".ends saff_tap_load") - 4:-1]
    assert added == ["Cw0 inn inner_reset 7.13e-18", "Cw1 inn inp 5.898e-17", "Cw2 inp vss 5e-18",
                     "Cw3 inn vss 2.8236e-16"]
    devices = [line for line in lines if line.startswith("X")]
    assert devices and all(line.endswith(" pre_layout=0") for line in devices)


def test_tap_load_of_a_schematic_flip_flop_has_no_wiring(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt saff inp inn strobe q vdd vss\nXinput_p inner_set inp tail vss sg13_lv_nmos w=0.8u l=0.13u\n.ends saff\n")
    assert spice.extracted_tap_capacitors(schematic) == []
    assert not any("pre_layout" in line for line in spice.tap_load_subcircuit(schematic))
