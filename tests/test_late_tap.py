import os
import shutil
import subprocess
from pathlib import Path

import pytest

import late_tap
import plain_cell_models
from late_tap import LateTapError
from plain_cell_models import ModelError

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/missing")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def record(kind="single", direction="rise", k=64, t=4700, edge=1, code=None, up=None, down=None,
           clock_to_code="600:630", clock_to_flags="610:650", q_to_register=None):
    low, high = k - 1, k + 1 if kind == "pair" else k
    before, after = (low, high) if direction == "rise" else (high, low)
    code = after if code is None else code
    up = int(code < k) if up is None else up
    down = int(code > k) if down is None else down
    if q_to_register is None:
        q_to_register = "1100:2400" if kind == "single" and edge == 2 else "-"
    return (f"read {kind} {direction} k={k} t={t} edge={edge} before={before} after={after} target={k} "
            f"code={code} up={up} down={down} clock_to_code={clock_to_code} clock_to_flags={clock_to_flags} "
            f"q_to_register={q_to_register}")


def sweep(codes, k=64, direction="rise", kind="single"):
    """Reads of one sweep whose edge-1 reads are codes, one per step of t."""
    lines = []
    for step, code in enumerate(codes):
        t = 4700 + 20 * step
        lines.append(record(kind, direction, k, t, 1, code))
        lines.append(record(kind, direction, k, t, 2))
    return lines


def closed(lines, late=0):
    return lines + [f"end reads={len(lines)} late_output_changes={late}"]


# measurement

def test_sweep_with_known_answer():
    reads, late = late_tap.parse_records(closed(sweep([64, 64, 127, 80, 62, 63, 63])))
    figures = late_tap.corner_figures(reads, late)
    assert figures["reads"] == 14
    assert figures["wrong_codes"] == 2
    assert figures["worst_error_lsb"] == 63
    assert figures["flag_errors"] == 0
    assert figures["settled_errors"] == 0
    assert figures["sim_clock_to_code_ns"] == 0.63
    assert figures["sim_clock_to_flags_ns"] == 0.65
    assert figures["sim_q_to_register_ns"] == 2.4


def test_falling_pair_counts_the_middle_code_as_near():
    lines = sweep([64, 63]) + sweep([62, 63, 65, 64], k=63, direction="fall", kind="pair")
    reads, late = late_tap.parse_records(closed(lines))
    figures = late_tap.corner_figures(reads, late)
    assert figures["wrong_codes"] == 0
    assert figures["worst_error_lsb"] == 1


def test_flags_are_judged_against_the_code_read():
    lines = sweep([64, 63])
    lines[2] = record(t=4720, code=63, up=0, down=0)
    lines[0] = record(code=64, up=0, down=1)
    reads, late = late_tap.parse_records(closed(lines))
    assert late_tap.corner_figures(reads, late)["flag_errors"] == 2


@pytest.mark.parametrize("values", [[3, 9, 1], [9, 3, 1], [1, 3, 9]])
def test_worst_error_is_the_largest_in_any_order(values):
    corners = {}
    for corner, offset in (("slow", 0), ("fast", 5)):
        reads, late = late_tap.parse_records(closed(sweep([64] + [64 + error + offset for error in values] + [63])))
        corners[corner] = late_tap.corner_figures(reads, late)
    assert corners["slow"]["worst_error_lsb"] == max(values)
    assert corners["slow"]["wrong_codes"] == 2
    assert corners["fast"]["wrong_codes"] == 3
    totals = late_tap.total_figures(corners)
    assert totals["worst_error_lsb"] == max(values) + 5
    assert totals["wrong_codes"] == 5
    assert totals["reads"] == 20


@pytest.mark.parametrize("spans", [[(300, 620), (250, 410)], [(250, 410), (300, 620)]])
def test_worst_delay_takes_the_latest_change_in_any_order(spans):
    assert late_tap.worst_delay(spans + [None], "clock-to-code") == 620


def test_zero_delay_fails():
    with pytest.raises(LateTapError, match="not annotated"):
        late_tap.worst_delay([(250, 410), (0, 0)], "clock-to-code")
    lines = sweep([64, 63])
    lines[1] = record(edge=2, q_to_register="0:0")
    reads, late = late_tap.parse_records(closed(lines))
    with pytest.raises(LateTapError, match="q-to-register delay of 0 ps"):
        late_tap.corner_figures(reads, late)


def test_no_delay_seen_fails():
    lines = [line.replace("clock_to_flags=610:650", "clock_to_flags=-") for line in sweep([64, 63])]
    reads, late = late_tap.parse_records(closed(lines))
    with pytest.raises(LateTapError, match="no clock-to-flags"):
        late_tap.corner_figures(reads, late)


@pytest.mark.parametrize("codes", [[63, 64, 63], [64, 64, 64]])
def test_sweep_that_misses_the_register_edge_fails(codes):
    reads, late = late_tap.parse_records(closed(sweep(codes)))
    with pytest.raises(LateTapError, match="miss the register edge"):
        late_tap.corner_figures(reads, late)


def test_missing_corner_fails():
    reads, late = late_tap.parse_records(closed(sweep([64, 63])))
    with pytest.raises(LateTapError, match="fast corner"):
        late_tap.total_figures({"slow": late_tap.corner_figures(reads, late)})


# record files

def test_missing_record_file_fails(tmp_path):
    with pytest.raises(LateTapError, match="can't be read"):
        late_tap.read_records(tmp_path / "records.txt")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:-1],
    lambda lines: lines[:2] + lines[-1:],
    lambda lines: lines[:1] + [lines[1].replace("code=64", "code=x")] + lines[2:],
    lambda lines: lines + ["read single rise"],
    lambda lines: lines[:1] + [lines[1].replace("q_to_register=1100:2400", "q_to_register=-")] + lines[2:],
    lambda lines: lines[:1] + [lines[1].replace("1100:2400", "2400:1100")] + lines[2:],
    lambda lines: ["end reads=0 late_output_changes=0"],
    lambda lines: [],
])
def test_garbled_records_fail(garble):
    with pytest.raises(LateTapError):
        late_tap.parse_records(garble(closed(sweep([64, 63]))))


# sdf

STA_SDF = r"""(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER /)
 (VOLTAGE 1.080::1.080)
 (PROCESS "1.000::1.000")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "jamb_tap_logic")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT q[5] input5/A (0.0010::0.0020) (0.0010::0.0030))
    (INTERCONNECT input5/X _7_/B1 (0.0001::0.0002) (0.0001::0.0002))
    (INTERCONNECT out\$3/X code[3] (0.0005::0.0005) (0.0005::0.0005))
  )
 )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_1")
  (INSTANCE input5)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1000::0.1100) (0.1200::0.1300))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_buf_1")
  (INSTANCE out\$3)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1000::0.1100) (0.1200::0.1300))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21o_1")
  (INSTANCE _7_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 X (0.2000::0.2100) (0.2200::0.2300))
    (COND B1 == 1'b0
     (IOPATH A1 X (0.2000::0.2100) (0.2200::0.2300)))
    (COND A1 == 1'b0 && A2 == 1'b0
     (IOPATH B1 X (0.1800::0.1900) (0.1700::0.2600)))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 X (0.1900::0.2000) (0.2000::0.2100)))
    (IOPATH (posedge A2) X (0.2500::0.2600) ())
    (IOPATH (negedge A2) X () (0.2700::0.2800))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge A1) (posedge A2) (0.1::0.1))
  )
 )
)
"""


def iopaths(text, instance):
    cell = text.split(f"(INSTANCE {instance})")[1].split("(CELL")[0]
    return [line.strip() for line in cell.splitlines() if "IOPATH" in line]


def test_plain_sdf_takes_the_largest_condition_and_edge():
    text, summary, cells = late_tap.plain_sdf(STA_SDF)
    assert iopaths(text, "_7_") == [
        "(IOPATH A1 X (0.2000:0.2100:0.2100) (0.2200:0.2300:0.2300))",
        "(IOPATH B1 X (0.1900:0.2000:0.2000) (0.2000:0.2600:0.2600))",
        "(IOPATH A2 X (0.2500:0.2600:0.2600) (0.2700:0.2800:0.2800))",
    ]
    assert cells["_7_"] == ("sg13g2_a21o_1", {("A1", "X"), ("B1", "X"), ("A2", "X")})
    assert "TIMINGCHECK" not in text and "::" not in text
    assert "(VOLTAGE 1.080:1.080:1.080)" in text and '(PROCESS "1.000:1.000:1.000")' in text
    assert summary == {"arcs": 5, "port_wires": 2}


def test_plain_sdf_folds_port_wires_into_their_cells():
    text, _, _ = late_tap.plain_sdf(STA_SDF)
    assert iopaths(text, "input5") == ["(IOPATH A X (0.1030:0.1130:0.1130) (0.1230:0.1330:0.1330))"]
    assert iopaths(text, r"out\$3") == ["(IOPATH A X (0.1005:0.1105:0.1105) (0.1205:0.1305:0.1305))"]
    assert "(INTERCONNECT input5/X _7_/B1 (0.0001:0.0002:0.0002) (0.0001:0.0002:0.0002))" in text
    assert "q[5]" not in text and "code[3]" not in text


@pytest.mark.parametrize("broken", [
    STA_SDF[:-3],
    STA_SDF.replace("(ABSOLUTE", "(INCREMENT", 1),
    STA_SDF.replace("(0.2000::0.2100) (0.2200::0.2300))\n    (COND", "(0.2000::0.2100))\n    (COND", 1),
    STA_SDF.replace("input5/A (0.0010", "code[4] (0.0010", 1),
    STA_SDF.replace("input5/A (0.0010", "ghost/A (0.0010", 1),
    STA_SDF.replace("(0.1000::0.1100) (0.1200::0.1300)", "(0.1000::fast) (0.1200::0.1300)", 1),
])
def test_unreadable_sdf_fails(broken):
    with pytest.raises(LateTapError):
        late_tap.plain_sdf(broken)


def test_port_wire_to_a_pin_without_path_stays_a_wire():
    text, summary, _ = late_tap.plain_sdf(STA_SDF.replace("input5/A (0.0010", "_7_/A3 (0.0010", 1))
    assert "(INTERCONNECT q[5] _7_/A3 (0.0010:0.0020:0.0020) (0.0010:0.0030:0.0030))" in text
    assert summary["port_wires"] == 1


def test_annotation_gaps_name_both_sides():
    _, _, cells = late_tap.plain_sdf(STA_SDF)
    instances = {"input5": "sg13g2_buf_1", "out$3": "sg13g2_buf_1", "_7_": "sg13g2_a21o_1", "_8_": "sg13g2_inv_1"}
    paths = {"sg13g2_buf_1": [("A", "X")], "sg13g2_a21o_1": [("A1", "X"), ("A2", "X"), ("B2", "X")]}
    assert late_tap.annotation_gaps(cells, instances, paths) == [
        "_7_: path B2 to X has no SDF delay",
        "_7_: SDF arc B1 to X has no model path",
        "_8_: no model of sg13g2_inv_1",
    ]


# netlist and models

NETLIST = r"""module jamb_tap_logic (clk_logic, q);
 input clk_logic;
 input [127:1] q;
 wire _0001_;
 sg13g2_dfrbpq_1 \code[0]$_DFF_PN0_  (.RESET_B(net177),
    .D(\code_next[0] ),
    .Q(net136),
    .CLK(clknet_1_0__leaf_clk_logic));
 sg13g2_buf_1 input5 (.A(q[5]),
    .X(_0001_));
endmodule
"""

MODELS = """`timescale 1ns/10ps
module sg13g2_a21o_1 (X, A1, A2, B1);
	output X;
	input A1, A2, B1;
	specify
		if (B1 == 1'b0)
			(posedge A1 => (X : A1)) = (0.0,0.0);
		ifnone
			(negedge A1 => (X : A1)) = (0.0,0.0);
		if ((A1 == 1'b1 && A2 == 1'b0))
			(posedge B1 => (X:B1)) = (0.0,0.0);
		(negedge A2 => (X : A2)) = (0.0,0.0);
	endspecify
endmodule

module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	specify
		(negedge RESET_B => (Q :1'b0)) = (0.0,0.0);
		(posedge CLK => (Q : D)) = (0.0,0.0);
		(negedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$width (negedge RESET_B, 0.0, 0, notifier);
	endspecify
endmodule

module sg13g2_tielo (L_LO);
	output L_LO;
	specify
	endspecify
endmodule
"""


def test_plain_models_keep_one_path_per_pair_and_the_checks():
    text, paths = plain_cell_models.plain_models(MODELS)
    assert paths == {"sg13g2_a21o_1": [("A1", "X"), ("B1", "X"), ("A2", "X")],
                     "sg13g2_dfrbpq_1": [("RESET_B", "Q"), ("CLK", "Q")],
                     "sg13g2_tielo": []}
    assert "posedge A1" not in text and "ifnone" not in text and "if (" not in text
    assert "\t\t(CLK => Q) = (0.0, 0.0);\n" in text
    assert "$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);" in text
    assert "$width (negedge RESET_B, 0.0, 0, notifier);" in text


@pytest.mark.parametrize("broken", [
    MODELS.replace("(negedge A2 => (X : A2))", "(A2 *> X)"),
    MODELS.replace("if (B1 == 1'b0)", "if (B1 == 1'b0"),
    MODELS.replace("(posedge CLK => (Q : D))", "(posedge CLK => Q : D)"),
    "",
])
def test_unreadable_models_fail(broken):
    with pytest.raises(ModelError):
        plain_cell_models.plain_models(broken)


def test_registers_are_found_by_their_setup_checks():
    instances = late_tap.netlist_instances(NETLIST)
    assert instances == {"code[0]$_DFF_PN0_": "sg13g2_dfrbpq_1", "input5": "sg13g2_buf_1"}
    pins = late_tap.register_pins(MODELS)
    assert pins == {"sg13g2_dfrbpq_1": ["D"]}
    assert late_tap.register_inputs(instances, pins) == [r"dut.\code[0]$_DFF_PN0_ .D"]
    with pytest.raises(LateTapError, match="no flip-flop"):
        late_tap.register_inputs({"input5": "sg13g2_buf_1"}, pins)


# one cell through Icarus

# The kit's model gives a22oi's A1 path a delay only while B1 is high, so A1 is toggled with B1 low.
CELL_BENCH = """`timescale 1ps / 1ps
module cell_check;
    logic a1 = 1'b0, a2 = 1'b1, b1 = 1'b0, b2 = 1'b0;
    wire y;
    sg13g2_a22oi_1 gate (.Y(y), .A1(a1), .A2(a2), .B1(b1), .B2(b2));
    longint changed = -1;
    always @(y) changed = $time;
    initial begin
        $sdf_annotate("cell.sdf", cell_check);
        #1000 a1 = 1'b1;
        #1000 $display("a1_fall %0d", changed - 1000);
        a1 = 1'b0;
        #1000 $display("a1_rise %0d", changed - 2000);
        a1 = 1'b1;
        a2 = 1'b0;
        b2 = 1'b1;
        #1000 b1 = 1'b1;
        #1000 $display("b1_fall %0d", changed - 4000);
        $finish;
    end
endmodule
"""

CELL_SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_a22oi_1")
  (INSTANCE gate)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1500::0.1630) (0.0900::0.0970))
    (COND A2 == 1'b1 && B1 == 1'b1
     (IOPATH A1 Y (0.1400::0.1520) (0.0800::0.0910)))
    (IOPATH A2 Y (0.1500::0.1610) (0.0900::0.0950))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 Y (0.1200::0.1340) (0.0700::0.0780)))
    (COND A1 == 1'b0 && A2 == 1'b1
     (IOPATH B1 Y (0.1100::0.1290) (0.0700::0.0810)))
    (IOPATH B2 Y (0.1200::0.1330) (0.0700::0.0770))
   )
  )
 )
)
"""


def test_one_cell_takes_its_delays_in_icarus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    plain_cell_models.write_copy(KIT_MODELS, tmp_path / "models")
    text, _, _ = late_tap.plain_sdf(CELL_SDF)
    (tmp_path / "cell.sdf").write_text(text)
    (tmp_path / "cell_check.sv").write_text(CELL_BENCH)
    models = [str(tmp_path / "models" / name) for name in late_tap.MODEL_FILES]
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", "cell_check.vvp", *models, "cell_check.sv"],
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "cell_check.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert "SDF" not in run.stdout + run.stderr
    delays = dict(line.split() for line in run.stdout.splitlines() if line.startswith(("a1_", "b1_")))
    assert delays == {"a1_fall": "97", "a1_rise": "163", "b1_fall": "81"}
