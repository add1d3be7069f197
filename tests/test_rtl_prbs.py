import re
import shutil
import subprocess

import pytest

from benches import reset
from model.prbs import prbs7

WORD_LINES = re.compile(r"^word (\d+) (\d+)$", re.M)


def word_from_line(bits):
    """A 16-bit word from 16 line bits, oldest first: line bit 2i to word[i], 2i+1 to word[8+i]."""
    word = 0
    for index, bit in enumerate(bits):
        word |= bit << (index // 2 + 8 * (index % 2))
    return word


def simulate(tmp_path, body, words=()):
    """Run BODY inside a testbench module against the RTL and return the printed word values in order."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on the PATH")
    (tmp_path / "words.hex").write_text("".join(f"{word:04x}\n" for word in words) or "0000\n")
    testbench = tmp_path / "prbs_tb.sv"
    testbench.write_text(
        "`timescale 1ns / 1ps\n"
        "module prbs_tb;\n"
        "  logic clk = 1'b0;\n"
        "  logic rst_n = 1'b0;\n"
        "  always #5 clk = ~clk;\n"
        f"{body}\n"
        "endmodule\n"
    )
    image = tmp_path / "prbs.vvp"
    sources = [str(path) for path in reset.rtl_sources(reset.RTL)]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "prbs_tb", str(testbench), *sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True, text=True)
    found = WORD_LINES.findall(done.stdout)
    assert [int(index) for index, _ in found] == list(range(len(found))), "word lines out of order"
    return [int(value) for _, value in found]


GENERATOR = """
  logic [15:0] word;
  logic [6:0]  state;
  hutqal_prbs7_gen generator (.clk(clk), .rst_n(rst_n), .load(1'b0), .seed(7'd0), .word(word), .state(state));
  initial begin
    #12 rst_n = 1'b1;
    for (int i = 0; i < 20; i++) begin
      $display("word %0d %0d", i, word);
      @(negedge clk);
    end
    $finish;
  end
"""


def test_generator_matches_the_bench_source(tmp_path):
    got = simulate(tmp_path, GENERATOR)
    bits = prbs7(16 * 20)
    expected = [word_from_line(bits[16 * n:16 * n + 16]) for n in range(20)]
    assert expected[0] == word_from_line([0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0])
    assert got == expected


CHECKER = """
  logic [15:0] words [0:{last}];
  logic [15:0] word;
  logic [4:0]  errors;
  hutqal_prbs7_check checker_under_test (.clk(clk), .rst_n(rst_n), .hold(1'b0), .word(word), .errors(errors));
  initial begin
    $readmemh("words.hex", words);
    word = words[0];
    #12 rst_n = 1'b1;
    for (int i = 0; i <= {last}; i++) begin
      word = words[i];
      #1 $display("word %0d %0d", i, errors);
      @(negedge clk);
    end
    $finish;
  end
"""


def checker_errors(tmp_path, words):
    return simulate(tmp_path, CHECKER.replace("{last}", str(len(words) - 1)), words)


def flip(word, line_bits):
    for index in line_bits:
        word ^= 1 << (index // 2 + 8 * (index % 2))
    return word


def stream(count, start=37):
    bits = prbs7(16 * count + start)[start:]
    return [word_from_line(bits[16 * n:16 * n + 16]) for n in range(count)]


def test_checker_locks_and_counts_each_planted_bit(tmp_path):
    words = stream(60)
    words[10] = flip(words[10], [3])
    words[20] = flip(words[20], [0, 1, 2])
    words[30] = flip(words[30], range(8))
    words[50] = 0
    words[51] = 0
    words[52] = 0
    errors = checker_errors(tmp_path, words)

    # Locked from word 1, one count per wrong bit, the lock lost after 8 errors and taken again at once
    expected = {10: 1, 20: 3, 30: 8, 51: 16, 52: 16}
    for index in range(1, 50):
        assert errors[index] == expected.get(index, 0), f"word {index}"
    assert errors[50] == bin(stream(60)[50]).count("1")
    assert errors[53] == 16  # predicted from the all-zero word 52
    assert errors[54] == 0
    assert errors[59] == 0


def test_checker_relocks_after_a_bit_slip(tmp_path):
    clean = stream(20)
    slipped = stream(20, start=37 + 16 * 8 + 5)
    words = clean[:8] + slipped[:12]
    errors = checker_errors(tmp_path, words)
    assert errors[7] == 0
    assert errors[8] > 4
    assert errors[9:] == [0] * 11


def test_checker_is_not_fooled_by_a_stuck_word(tmp_path):
    errors = checker_errors(tmp_path, [0xFFFF] * 6 + [0] * 6)
    assert all(count > 0 for count in errors[1:])
