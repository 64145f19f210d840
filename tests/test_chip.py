# ══════════════════════════════════════════════════════════════════════════
# test_chip.py
# Deck, cases and logic clock of the chip bench
# ══════════════════════════════════════════════════════════════════════════
import importlib.util
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("chip_bench", ROOT / "benches" / "chip.py")
chip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chip)

FAST = 32
SLOW = 128


# ─── Step parameter ────────────────────────────────────────────────────────
def test_tmax_reads_spice_times():
    assert chip.seconds("10u") == pytest.approx(10e-6)
    assert chip.seconds("1e-06") == pytest.approx(1e-6)
    assert chip.seconds("500ns") == pytest.approx(0.5e-6)


@pytest.mark.parametrize("text", ["", "ten", "0", "-1u", "1x"])
def test_tmax_refuses_other_text(text):
    with pytest.raises(chip.ChipError):
        chip.seconds(text)


def test_deck_takes_its_step_and_writes_the_record():
    text = chip.deck(0.9e-9, 1.8, "header.spice", "cells.spice",
                     chip.seconds(chip.TMAX_DEFAULT), chip.EDGES_NS["tt"])
    assert ".param tmax = 1e-05" in text
    assert re.search(r"^tran 1u \S+ 0 \$&tmax$", text, re.M)
    assert "wrdata record.txt v(pulse) v(ramp) v(xcore.rst)" in text
    assert "t_rise = 0.31n t_fall = 0.19n" in text


def test_no_clock_source_on_the_analog_side():
    text = (ROOT / "benches" / "chip.spice").read_text()
    sources = [line for line in text.splitlines() if re.match(r"v\w*\s", line, re.I)]
    assert sources
    assert not [line for line in sources if re.search(r"pulse\s*\(|pwl\s*\(", line, re.I)]


# ─── Cases ─────────────────────────────────────────────────────────────────
def clocks(iph, code):
    return chip.ideal_count(iph, code, 0) / 4


def test_cases_move_one_range_each_way_from_reset():
    moves = set()
    for _, iph, code in chip.CASES:
        assert FAST <= clocks(iph, code) <= SLOW
        if code < 7:
            assert clocks(iph, 7) > SLOW
            moves.add("down")
        elif code > 7:
            assert clocks(iph, 7) < FAST
            moves.add("up")
        assert abs(code - 7) == 1
    assert moves == {"down", "up"}


def test_ideal_count_at_the_low_case():
    assert chip.ideal_count(0.9e-9, 6, 0) == pytest.approx(364.09, abs=0.01)


# ─── Logic record ──────────────────────────────────────────────────────────
def test_first_result_reads_the_record(tmp_path):
    path = tmp_path / "chip_logic.txt"
    path.write_text("pulse 100\nresult 57993398000 code 6 count 386 n32 0 under 0 over 0\n")
    assert chip.first_result(str(path)) == [57993398000, 6, 386, 0, 0, 0]


def test_first_result_without_result_fails(tmp_path):
    path = tmp_path / "chip_logic.txt"
    path.write_text("pulse 100\n")
    with pytest.raises(chip.ChipError):
        chip.first_result(str(path))


# ─── Clock and reset inside the logic ──────────────────────────────────────
BENCH = """`timescale 1ns/1ps
module tb_chip_clock;
  logic       pulse = 1'b0;
  logic [4:0] seli;
  logic [6:0] selo;
  logic       tm;
  logic       done;
  realtime    first;
  realtime    last;
  integer     rises = 0;

  chip_logic dut (.pulse(pulse), .seli(seli), .selo(selo), .tm(tm), .done(done));

  always @(posedge dut.clk) begin
    if (rises == 0) first = $realtime;
    last  = $realtime;
    rises = rises + 1;
  end

  initial begin
    #5000000;
    $display("rises %0d first %.3f last %.3f", rises, first, last);
    $display("selo %b seli %b reset %b", selo, seli, dut.rst_n);
    $finish;
  end
endmodule
"""


def test_logic_clock_and_reset_time_out_in_darkness(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed")
    (tmp_path / "tb_chip_clock.sv").write_text(BENCH)
    sources = sorted(map(str, (ROOT / "rtl").glob("*.sv")))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_chip_clock", "-o", str(image), *sources,
                    str(ROOT / "benches" / "chip_logic.sv"), str(tmp_path / "tb_chip_clock.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, check=True).stdout

    rises, first, last = re.search(r"rises (\d+) first (\S+) last (\S+)", output).groups()
    period = (float(last) - float(first)) / (int(rises) - 1)
    assert float(first) == pytest.approx(10000.0)
    assert period == pytest.approx(1e9 / 32768, abs=1e-3)

    # darkness times out at k = 7 after 128 clocks and moves to k = 6
    assert "selo 0000001 seli 00000 reset 1" in output
