"""Array pattern measure and bench"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoist import measures, ngspice, pattern, post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_pattern_data as data  # noqa: E402

make_pattern = data.make_pattern


def figures(**changes):
    found = pattern.figures(data.waveforms(**changes))
    print(found)
    return found


# working array

def test_clean_pattern_reads_every_bit_right():
    found = figures()
    assert found["bit_errors"] == 0
    assert found["bits_read"] == 256
    # 0.5 V/ns for the 150 ps from select to sense enable
    assert found["least_split_mv"] == pytest.approx(75.0, abs=0.5)
    assert found["sense_delay_ps"] == pytest.approx(150.0, abs=0.5)


def test_split_delay_matches_the_discharge_rate():
    # 50 mV at 0.5 V/ns takes 100 ps after the select edge
    assert figures()["split_delay_ps"] == pytest.approx(100.0, abs=1.0)


# latch settling

def test_settle_is_the_latch_time_after_sense_enable():
    # outputs settle 50 ps after SAE crosses VDD/2, seen on the next 10 ps sample
    assert figures()["settle_ps"] == pytest.approx(55.0, abs=5.5)


@pytest.mark.parametrize("first, second", [(200e-12, 300e-12), (300e-12, 200e-12)])
def test_slowest_settle_is_printed_in_both_orders(first, second):
    found = figures(settles={(3, 2): first, (30, 6): second})
    assert found["settle_ps"] == pytest.approx(305.0, abs=5.5)
    assert found["bit_errors"] == 0


def test_settle_just_inside_sense_enable_is_right():
    # decided 30 ps before SAE falls, so the bit still reads right
    width = 1e-9 * make_pattern.SAE_WIDTH
    found = figures(settles={(12, 4): width - 30e-12})
    assert found["bit_errors"] == 0
    assert found["settle_ps"] == pytest.approx(1e12 * width - 25.0, abs=5.5)


def test_settle_just_after_sense_enable_is_wrong():
    # decided 20 ps after SAE falls, so the bit is wrong and settle spans SAE
    width = 1e-9 * make_pattern.SAE_WIDTH
    found = figures(settles={(12, 4): width + 20e-12})
    assert found["bit_errors"] == 1
    assert found["settle_ps"] == pytest.approx(1e12 * width - 5.0, abs=6.0)


def test_undecided_bit_counts_the_whole_sense_enable():
    # a high output at 0.85 VDD never reaches 0.9 VDD, so the bit is wrong and settle spans SAE
    found = figures(highs={(7, 1): 0.85})
    assert found["bit_errors"] == 1
    assert found["settle_ps"] == pytest.approx(1e3 * make_pattern.SAE_WIDTH - 5.0, abs=6.0)


# wrong bits

def test_one_wrong_bit_counts_once():
    assert figures(flips={(20, 3)})["bit_errors"] == 1


def test_wrong_latch_and_short_split_on_one_bit_count_once():
    assert figures(flips={(5, 6)}, splits={(5, 6): 0.030})["bit_errors"] == 1


def test_split_just_under_50_mv_is_wrong():
    found = figures(splits={(9, 2): 0.0499})
    assert found["bit_errors"] == 1
    assert found["least_split_mv"] == pytest.approx(49.9, abs=0.05)


def test_split_just_over_50_mv_is_right():
    found = figures(splits={(9, 2): 0.0501})
    assert found["bit_errors"] == 0
    assert found["least_split_mv"] == pytest.approx(50.1, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.060, 0.070), (0.070, 0.060)])
def test_least_split_is_printed_in_both_orders(first, second):
    found = figures(splits={(2, 1): first, (27, 5): second})
    assert found["least_split_mv"] == pytest.approx(60.0, abs=0.05)


def test_split_of_the_wrong_sign_is_wrong_and_least():
    # a cell that flipped in hold pulls the other bit line down
    found = figures(splits={(24, 0): -0.150}, flips={(24, 0)})
    assert found["bit_errors"] == 1
    assert found["least_split_mv"] == pytest.approx(-150.0, abs=0.5)


def test_read_that_never_splits_by_50_mv_fails():
    # 5 mV at sense enable grows to about 35 mV by the end of sensing
    with pytest.raises(measures.MeasureError, match="column 4 never splits by 50 mV on the read of row 1"):
        figures(splits={(17, 4): 0.005})


@pytest.mark.parametrize("share, errors", [(0.899, 1), (0.901, 0)])
def test_latch_output_just_under_0_9_vdd_is_wrong(share, errors):
    assert figures(highs={(6, 4): share})["bit_errors"] == errors


@pytest.mark.parametrize("share, errors", [(0.099, 0), (0.101, 1)])
def test_latch_output_just_over_0_1_vdd_is_wrong(share, errors):
    # a read of 0 leaves OUT low, here lifted to the share of VDD by a latch that never pulled it down
    columns = data.waveforms()
    out = columns[1 + 3 + 5 * 8 + 1]
    sense = make_pattern.plan(data.DELAY).reads[0][0] + data.DELAY
    window = (columns[0] > 1e-9 * sense) & (columns[0] < 1e-9 * (sense + 0.9)) & (out < data.VDD / 2)
    columns[1 + 3 + 5 * 8 + 1] = np.where(window, data.VDD * share, out)
    assert pattern.figures(columns)["bit_errors"] == errors


def test_bit_lines_split_before_select_fail():
    with pytest.raises(measures.MeasureError, match="column 0 is already split by 60.0 mV when row 3"):
        figures(early={3: 0.060})


def test_bit_lines_split_just_under_50_mv_before_select_pass():
    assert figures(early={3: 0.049})["bit_errors"] == 0


# missing and garbled data

def test_missing_read_reads_fewer_bits():
    found = figures(drop=30)
    assert found["bits_read"] == 248
    assert found["bit_errors"] == 0


def test_data_cut_while_sense_enable_is_high_fails():
    schedule = make_pattern.plan(data.DELAY)
    select, _ = schedule.reads[-1]
    with pytest.raises(measures.MeasureError, match="never falls"):
        figures(stop=1e-9 * (select + data.DELAY + 0.1))


def test_too_few_vectors_fail():
    with pytest.raises(measures.MeasureError, match="vectors"):
        pattern.figures(data.waveforms()[:-1])


def test_read_before_any_write_fails():
    columns = data.waveforms()
    # hold write enable low, so no word is ever written
    columns[3] = np.zeros_like(columns[3])
    with pytest.raises(measures.MeasureError, match="without write enable"):
        pattern.figures(columns)


def test_two_rows_selected_at_sense_fails():
    columns = data.waveforms()
    columns[3 + 5] = np.maximum(columns[3 + 5], columns[3 + 4])
    with pytest.raises(measures.MeasureError, match="2 rows selected"):
        pattern.figures(columns)


def test_post_prints_the_figures_and_the_read_list(tmp_path, capsys):
    data.write(tmp_path / "pattern.dat", data.waveforms(flips={(12, 7)}))
    assert post.main(["post", "pattern", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["bit_errors"]) == 1
    assert float(printed["bits_read"]) == 256
    reads = (tmp_path / "pattern_reads.txt").read_text().splitlines()
    assert len(reads) == 1 + 32
    # read 12 is row 4 after the first hold, with column 7 read wrongly
    assert reads[1 + 12].split()[1:4] == ["4", "10101010", "10101011"]


@pytest.mark.parametrize("name", ["pattern", "column_read"])
def test_post_refuses_a_garbled_line(tmp_path, capsys, name):
    (tmp_path / f"{name}.dat").write_text((CASES / "pattern" / "garbled.dat").read_text())
    assert post.main(["post", name, str(tmp_path)]) == 1
    assert "unreadable line" in capsys.readouterr().err


def test_post_refuses_a_missing_file(tmp_path, capsys):
    assert post.main(["post", "pattern", str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().err


# short column read

def column_figures(**changes):
    found = pattern.figures(data.waveforms(plan=make_pattern.column_plan, words=data.column_expected, **changes))
    print(found)
    return found


def column_reads(columns):
    return pattern.reads(pattern.unpack(columns))


def test_column_read_reads_the_farthest_row_at_both_values():
    schedule = make_pattern.column_plan()
    assert [row for _, row in schedule.reads] == [7, 7]
    words = [[data.column_expected(index)(7, column) for column in range(8)] for index in range(2)]
    assert words[0] == [1 - bit for bit in words[1]]


def test_clean_column_read_reads_every_bit_right():
    found = column_figures()
    assert found["bit_errors"] == 0
    assert found["bits_read"] == 16
    assert found["least_split_mv"] == pytest.approx(75.0, abs=0.5)


@pytest.mark.parametrize("column", range(8))
def test_each_column_is_decided_from_its_own_outputs(column):
    # a latch that reads one column wrongly marks that column and no other
    found = column_reads(data.waveforms(plan=make_pattern.column_plan, words=data.column_expected,
                                        flips={(1, column)}))
    assert not any(found[0].wrong(index) for index in range(8))
    assert [found[1].wrong(index) for index in range(8)] == [index == column for index in range(8)]


def outputs_from(columns, source, target):
    """Route OUT and OUTB of column source to column target, as a wrong output map would."""
    changed = list(columns)
    out, outb = 1 + 3 + 5 * 8, 1 + 3 + 6 * 8
    changed[out + target], changed[outb + target] = columns[out + source], columns[outb + source]
    return changed


@pytest.mark.parametrize("source, target", [(3, 4), (4, 3)])
def test_column_read_from_the_neighbour_is_wrong_at_both_values(source, target):
    # the neighbour holds the other value on both reads, 1 then 0 and 0 then 1
    columns = outputs_from(data.waveforms(plan=make_pattern.column_plan, words=data.column_expected), source, target)
    found = column_reads(columns)
    assert [read.values[target] for read in found] == [read.expected[source] for read in found]
    assert [read.wrong(target) for read in found] == [True, True]
    assert pattern.summary(found)["bit_errors"] == 2


def test_every_column_read_from_out0_is_wrong_on_half_the_bits():
    columns = data.waveforms(plan=make_pattern.column_plan, words=data.column_expected)
    for column in range(1, 8):
        columns = outputs_from(columns, 0, column)
    assert pattern.figures(columns)["bit_errors"] == 8


@pytest.mark.parametrize("split, errors", [(0.0499, 1), (0.0501, 0)])
def test_column_read_split_just_past_50_mv(split, errors):
    found = column_figures(splits={(1, 6): split})
    assert found["bit_errors"] == errors
    assert found["least_split_mv"] == pytest.approx(1e3 * split, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.060, 0.070), (0.070, 0.060)])
def test_column_read_least_split_in_both_orders(first, second):
    assert column_figures(splits={(0, 2): first, (1, 5): second})["least_split_mv"] == pytest.approx(60.0, abs=0.05)


def test_column_read_post_writes_its_own_read_list(tmp_path, capsys):
    data.write(tmp_path / "column_read.dat", data.waveforms(plan=make_pattern.column_plan,
                                                            words=data.column_expected, flips={(0, 2)}))
    assert post.main(["post", "column_read", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["bit_errors"]) == 1
    assert float(printed["bits_read"]) == 16
    reads = (tmp_path / "column_read_reads.txt").read_text().splitlines()
    assert len(reads) == 1 + 2
    assert reads[1].split()[1:4] == ["7", "01010101", "01110101"]
    assert not (tmp_path / "pattern_reads.txt").exists()


def test_column_read_post_refuses_a_missing_file(tmp_path, capsys):
    # a pattern.dat beside it must not stand in
    data.write(tmp_path / "pattern.dat", data.waveforms())
    assert post.main(["post", "column_read", str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().err


# bench

def test_reads_start_20_ns_after_the_last_strike():
    schedule = make_pattern.plan()
    strikes = [at for at, _ in schedule.strikes]
    assert len(strikes) == 4
    for last in (strikes[1], strikes[3]):
        later = [select for select, _ in schedule.reads if select > last]
        assert min(later) - last >= 20.0


def test_every_cell_is_struck_once_in_each_hold():
    lines = make_pattern.strike_lines(make_pattern.plan())
    struck = [line.split()[1 if line.startswith("ifast_q") else 2] for line in lines if line.startswith("ifast")]
    assert len(struck) == 128
    first, second = struck[:64], struck[64:]
    cells = {f"xdut.xr{row}c{column}" for row in range(8) for column in range(8)}
    assert {node.rsplit(".", 1)[0] for node in first} == cells
    assert {node.rsplit(".", 1)[0] for node in second} == cells
    assert {node.rsplit(".", 1)[1] for node in first} == {"q", "qb"}
    assert {node.rsplit(".", 1)[1] for node in second} == {"s0", "s1"}


def test_struck_node_holds_the_sensitive_level():
    schedule = make_pattern.plan()
    for _, (pattern_of, stored, node) in schedule.strikes:
        assert node in (("q", "s0") if stored else ("qb", "s1"))


@pytest.mark.parametrize("name", sorted(make_pattern.DECKS))
def test_committed_deck_matches_its_generator(name):
    assert (ROOT / "benches" / name).read_text() == make_pattern.DECKS[name]()


def test_column_read_deck_has_no_strike():
    assert "ifast" not in make_pattern.column_bench()


# second method

def extracted_array(folder):
    """The array extracted with capacitance, as signoff simulates it, in a folder of this test's own."""
    gds = ROOT / "build" / "gds" / "sram8x8.gds"
    assert gds.exists(), "run make layout first"
    assert shutil.which("signoff"), "signoff is not on the PATH"
    result = subprocess.run(["signoff", "extract", "signoff/sram8x8.toml", "sram8x8", "-j", "1",
                             "--out", str(folder / "extract"), "--to", str(folder / "extracted")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr.strip())
    netlist = folder / "extracted" / "sram8x8.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stderr.strip() or result.stdout.strip()
    return netlist


def test_split_and_delay_against_meas_on_the_same_run(tmp_path):
    corner = ngspice.load_corners(ROOT / "signoff" / "sram8x8.limits.toml")["tt_27"]
    netlist = extracted_array(tmp_path)

    # name each cell's nets as the extraction does, xdut.xr0c0.q as xdut.xr0c0_q
    bench = tmp_path / "column_read.sp"
    text = re.sub(r"(?i)\bxdut\.(xr\d+c\d+)\.", r"xdut.\1_", (ROOT / "benches" / "column_read.sp").read_text())

    # OUTB0 falls through 0.1 VDD once after sense enable; OUT0 last crosses 0.9 VDD on its way back
    # from a dip, or on the reset after the first read, which reads a 0
    settles = ["let high = 0.9 * v(vdd)[0]", "let low = 0.1 * v(vdd)[0]",
               "meas tran outb_low_at when v(outb0)=$&low fall=1 td=$&sense_at",
               "meas tran out_high_last when v(out0)=$&high cross=last", "linearize"]
    bench.write_text(text.replace("\nlinearize\n", "\n" + "\n".join(settles) + "\n", 1))
    print("running the short column read at tt_27 on the extracted array")
    run = tmp_path / "run"
    figures = ngspice.run(ngspice.compose(bench, [netlist], corner), run)
    figures.update(post.BENCHES["column_read"](run))

    # meas prints its trig and targ times on the same line as the delay
    log = (run / "run.log").read_text()
    match = re.search(r"^split_delay_check\s*=\s*(\S+)", log, re.M)
    assert match, "no split_delay_check in the log"
    meas_delay = float(match.group(1))

    # meas reads column 0 on the read of the inverse word from the raw points, the post script from the
    # linearized data
    found = pattern.reads(pattern.unpack(measures.load_table(run / "column_read.dat", pattern.VECTORS)))
    read = found[1]
    split, delay = read.splits[0], read.split_times[0] - read.select
    print(f"split by post script {1e3 * split:.2f} mV, by meas {1e3 * figures['split_check']:.2f} mV")
    print(f"select to 50 mV by post script {1e12 * delay:.2f} ps, by meas {1e12 * meas_delay:.2f} ps")
    assert read.row == make_pattern.FARTHEST_ROW and read.expected[0] == 1
    assert split == pytest.approx(figures["split_check"], abs=2e-3)
    assert delay == pytest.approx(meas_delay, abs=2e-12)

    # the post script takes the first 10 ps sample in the settled state
    sense = figures["sense_at"]
    meas_settle = max(figures["outb_low_at"], figures["out_high_last"]) - sense
    settle = read.settle_times[0]
    print(f"sense enable to settled outputs by post script {1e12 * settle:.1f} ps, by meas {1e12 * meas_settle:.1f} ps")
    assert read.sense == pytest.approx(sense, abs=1e-12)
    assert settle == pytest.approx(meas_settle + 5e-12, abs=6e-12)
    assert figures["bit_errors"] == 0
