"""Behavioural models and their pattern check"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from hoist import model_check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
PATCH = ROOT / "tests" / "faults" / "swapped_column.patch"
IVERILOG = os.environ.get("IVERILOG", "/usr/bin/iverilog")
VVP = os.environ.get("VVP", "/usr/bin/vvp")
MODELS = ["verilog/rhsp16t.v", "verilog/sense_amp.v", "verilog/sram8x8.v"]
# what a copy needs to run `make model`, and the layout script that the same patch changes
COPIED = MODELS + ["verilog/sram8x8_pattern_tb.v", "Makefile", "hoist/__init__.py", "hoist/model_check.py",
                   "benches/make_pattern.py", "layout/sram8x8.py"]

sys.path.insert(0, str(ROOT / "verilog"))
import make_pattern_tb  # noqa: E402


def compile_sources(sources, target, cwd=ROOT):
    """Compile with -Wall and return iverilog's messages, failing on a non-zero exit."""
    start = time.monotonic()
    done = subprocess.run([IVERILOG, "-g2012", "-Wall", "-o", str(target), *map(str, sources)],
                          cwd=cwd, capture_output=True, text=True)
    print(f"iverilog {' '.join(map(str, sources))}: {time.monotonic() - start:.2f} s")
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def simulate(program, cwd=ROOT):
    # every testbench ends on its own $finish, so no clock is set on the run
    start = time.monotonic()
    done = subprocess.run([VVP, "-n", str(program)], cwd=cwd, capture_output=True, text=True)
    print(f"vvp {program}: {time.monotonic() - start:.2f} s")
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def run_bench(bench, models, folder):
    """Compile a testbench of tests/cases/model with its models, run it, and map each name to its value."""
    program = folder / f"{bench}.vvp"
    assert compile_sources([*(ROOT / model for model in models), CASES / f"{bench}.v"], program) == ""
    found = {}
    for line in simulate(program).splitlines():
        name, value = line.split(" ", 1)
        found[name] = value
    print(found)
    return found


def checker(path):
    done = subprocess.run([sys.executable, "-m", "hoist.model_check", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout


# compilation

@pytest.mark.parametrize("sources", [["verilog/rhsp16t.v"], ["verilog/sense_amp.v"], MODELS,
                                     MODELS + ["verilog/sram8x8_pattern_tb.v"]],
                         ids=["rhsp16t", "sense_amp", "sram8x8", "pattern_tb"])
def test_models_compile_without_a_warning(sources, tmp_path):
    assert compile_sources([ROOT / source for source in sources], tmp_path / "model.vvp") == ""


def test_committed_testbench_equals_a_fresh_generation():
    assert (ROOT / "verilog" / "sram8x8_pattern_tb.v").read_text() == make_pattern_tb.bench()


# bitcell

def test_cell_reads_pull_the_bit_line_of_the_zero_side(tmp_path):
    found = run_bench("cell_tb", ["verilog/rhsp16t.v"], tmp_path)
    assert found["hold"] == "11"
    assert found["read_1"] == "10"
    assert found["hold_1"] == "11"
    assert found["read_0"] == "01"
    assert found["read_0_again"] == "01"


def test_cell_write_without_a_split_leaves_x(tmp_path):
    found = run_bench("cell_tb", ["verilog/rhsp16t.v"], tmp_path)
    assert found["write_both_high"] == "xx"
    assert found["write_both_low"] == "xx"
    assert found["write_unknown"] == "xx"
    assert found["after_power_loss"] == "xx"


def test_cell_writes_both_values_with_wwl_high_and_wl_low(tmp_path):
    found = run_bench("cell_tb", ["verilog/rhsp16t.v"], tmp_path)
    assert found["write_1"] == "10"
    assert found["write_0"] == "01"


def test_cell_write_with_wl_high_leaves_x(tmp_path):
    found = run_bench("cell_tb", ["verilog/rhsp16t.v"], tmp_path)
    assert found["write_pair_alone_1"] == "xx"
    assert found["write_pair_alone_0"] == "xx"
    assert found["write_wl_unknown"] == "xx"


def test_cell_read_keeps_the_bit_against_driven_bit_lines(tmp_path):
    found = run_bench("cell_tb", ["verilog/rhsp16t.v"], tmp_path)
    assert found["read_driven_1"] == "10"
    assert found["read_driven_0"] == "01"


# sense amplifier

def test_sense_amp_resolves_the_sign_of_the_split_both_ways(tmp_path):
    found = run_bench("sense_amp_tb", ["verilog/sense_amp.v"], tmp_path)
    assert (found["bl_high"], found["bl_high_held"]) == ("10", "10")
    assert (found["blb_high"], found["blb_high_held"]) == ("01", "01")


def test_sense_amp_precharges_while_sae_is_low(tmp_path):
    found = run_bench("sense_amp_tb", ["verilog/sense_amp.v"], tmp_path)
    precharged = [name for name in found if name.endswith("_precharge")]
    assert len(precharged) == 6
    assert all(found[name] == "11" for name in precharged)
    assert found["low"] == "11"


def test_sense_amp_gives_x_without_a_split(tmp_path):
    found = run_bench("sense_amp_tb", ["verilog/sense_amp.v"], tmp_path)
    for name in ("equal_high", "equal_low", "bl_unknown", "blb_floating", "unpowered"):
        assert found[name] == "xx", name


# array

def test_array_reads_the_written_words(tmp_path):
    found = run_bench("array_tb", MODELS, tmp_path)
    assert found["row_0"] == found["row_0_again"] == "01010101 10101010"
    assert found["row_1"] == found["row_1_again"] == "10101010 01010101"


def test_array_reads_x_without_a_proper_access(tmp_path):
    found = run_bench("array_tb", MODELS, tmp_path)
    for name in ("rows_0_and_1", "row_2_unwritten", "row_1_no_precharge", "row_1_precharge_on"):
        assert found[name] == "xxxxxxxx xxxxxxxx", name


def test_array_write_without_the_read_select_leaves_x(tmp_path):
    found = run_bench("array_tb", MODELS, tmp_path)
    assert found["row_3"] == "00001111 11110000"
    assert found["row_3_wsel_only"] == "xxxxxxxx xxxxxxxx"


# pattern

def test_expected_words_are_the_checkerboard_then_its_inverse():
    make = model_check.generator()
    reads = model_check.expected_reads(make)
    assert len(reads) == 32
    for index, (_, row, bits) in enumerate(reads):
        pattern = make.checkerboard if index < 16 else make.inverse
        assert bits == tuple(pattern(row, column) for column in range(8))
    assert [row for _, row, _ in reads] == list(range(8)) * 4


def test_clean_pattern_reads_every_bit_right(tmp_path):
    program = tmp_path / "pattern.vvp"
    assert compile_sources([*(ROOT / model for model in MODELS), ROOT / "verilog" / "sram8x8_pattern_tb.v"],
                           program) == ""
    log = tmp_path / "pattern.log"
    log.write_text(simulate(program))
    assert checker(log) == (0, "model pattern: 0 wrong bits of 256\n")


def copy_project(folder):
    for name in COPIED:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)


def make_model(folder):
    start = time.monotonic()
    done = subprocess.run(["make", "model", f"PYTHON={sys.executable}", f"IVERILOG={IVERILOG}", f"VVP={VVP}"],
                          cwd=folder, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    print(f"make model: {time.monotonic() - start:.2f} s")
    return done.returncode, done.stdout


def test_make_model_passes_on_a_clean_copy(tmp_path):
    copy_project(tmp_path)
    code, output = make_model(tmp_path)
    assert code == 0
    assert "model pattern: 0 wrong bits of 256" in output


def test_swapped_column_patch_applies_whole_to_a_clean_copy(tmp_path):
    copy_project(tmp_path)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "layout/sram8x8.py" in done.stdout and "verilog/sram8x8.v" in done.stdout
    assert "FAILED" not in done.stdout
    assert PATCH.read_text().lower().startswith("deliberate test bug")


def test_swapped_column_is_caught_by_the_model_pattern(tmp_path):
    copy_project(tmp_path)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    code, output = make_model(tmp_path)
    assert code != 0
    assert "model pattern: 32 wrong bits of 256" in output
    assert output.count("is wrong in columns [3]") == 32


# checker

def test_clean_log_passes():
    assert checker(CASES / "clean.txt") == (0, "model pattern: 0 wrong bits of 256\n")


@pytest.mark.parametrize("case", ["one_wrong", "out_wrong", "first_wrong", "last_wrong"])
def test_one_wrong_bit_counts_once(case):
    code, output = checker(CASES / f"{case}.txt")
    assert code == 1
    assert output.endswith("model pattern: 1 wrong bits of 256\n")
    assert output.count("is wrong in columns") == 1


@pytest.mark.parametrize("case, message", [("unknown", "OUT 10x01010 OUTB 01x10101"),
                                           ("floating", "OUT 01010z01 OUTB 10101z10")])
def test_unknown_output_fails(case, message):
    code, output = checker(CASES / f"{case}.txt")
    assert code == 1
    assert "has unknown outputs (x or z)" in output and message in output
    assert output.endswith("model pattern: 1 wrong bits of 256\n")


@pytest.mark.parametrize("case, message, summary", [
    ("missing_read", "read of row 5 at 53.710 ns is missing", "1 reads missing"),
    ("extra_read", "read of row 5 at 19.710 ns appears again, first on line 6", "1 reads extra"),
    ("wrong_row", "read of row 6 at 22.510 ns is not in the pattern", "1 reads missing, 1 reads extra"),
])
def test_missing_or_extra_read_fails(case, message, summary):
    code, output = checker(CASES / f"{case}.txt")
    assert code == 1
    assert message in output
    assert output.endswith(f"model pattern: 0 wrong bits of 256, {summary}\n")


def test_garbled_line_fails():
    code, output = checker(CASES / "garbled.txt")
    assert code == 1
    assert "garbled.txt:24: unparsed line 'read 78.910 7 10101010 010'" in output
    assert "model pattern" not in output


def test_comment_line_fails(tmp_path):
    log = tmp_path / "comment.log"
    log.write_text("# a note\n" + (CASES / "clean.txt").read_text())
    code, output = checker(log)
    assert code == 1
    assert f"{log}:1: unparsed line '# a note'" in output


def test_log_without_reads_fails(tmp_path):
    (tmp_path / "empty.log").write_text("")
    for path in (CASES / "empty.txt", tmp_path / "empty.log"):
        code, output = checker(path)
        assert code == 1
        assert output == f"model_check: {path}: no read in the log\n"


def test_missing_log_fails(tmp_path):
    code, output = checker(tmp_path / "nothing.log")
    assert code == 1
    assert output == f"model_check: {tmp_path / 'nothing.log'}: no such log\n"
