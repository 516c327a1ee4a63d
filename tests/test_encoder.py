import random
import subprocess
from pathlib import Path

import pytest

from encoder import encode

ROOT = Path(__file__).resolve().parents[1]


def thermometer(count):
    return [1] * count + [0] * (127 - count)


@pytest.mark.parametrize("count", [0, 1, 60, 126, 127])
def test_thermometer(count):
    assert encode(thermometer(count)) == count


def test_single_bubbles_are_removed():
    q = thermometer(60)
    q[29] = 0
    q[69] = 1
    assert encode(q) == 60


def test_wrong_length_fails():
    with pytest.raises(ValueError):
        encode([1] * 126)


def test_matches_the_rtl(tmp_path):
    """The same patterns through Icarus give the same codes."""
    generator = random.Random(7)
    patterns = []
    for _ in range(40):
        q = thermometer(generator.randrange(128))
        for _ in range(generator.randrange(4)):
            q[generator.randrange(127)] ^= 1
        patterns.append(q)
    vectors = tmp_path / "patterns.txt"
    vectors.write_text("".join("".join(str(bit) for bit in reversed(q)) + "\n" for q in patterns))
    bench = tmp_path / "bench.sv"
    bench.write_text(f"""`timescale 1ps / 1ps
module bench;
    logic clk_logic = 0, rst_n = 0;
    logic [127:1] q;
    logic [6:0] code;
    logic up, down;
    logic [126:0] memory [0:{len(patterns) - 1}];
    jamb_tap_logic dut (.clk_logic, .rst_n, .q, .target(7'd64), .code, .up, .down);
    initial begin
        $readmemb("{vectors}", memory);
        #10 rst_n = 1;
        for (int index = 0; index < {len(patterns)}; index++) begin
            q = memory[index];
            #10 clk_logic = 1;
            #10 clk_logic = 0;
            $display("code %0d", code);
        end
        $finish;
    end
endmodule
""")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(ROOT / "rtl/jamb_tap_logic.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    codes = [int(line.split()[1]) for line in output.splitlines() if line.startswith("code ")]
    assert codes == [encode(q) for q in patterns]


def test_each_tap_moves_one_gray_bit():
    from encoder import gray_bits

    for count in range(1, 128):
        below = gray_bits([1] * count + [0] * (128 - count))
        above = gray_bits([1] * (count + 1) + [0] * (127 - count))
        assert below ^ above == count & -count
