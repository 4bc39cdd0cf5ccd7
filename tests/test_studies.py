"""Study scripts"""

import importlib.util
import json
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "crossings"


def study(name):
    spec = importlib.util.spec_from_file_location(f"study_{name}", ROOT / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Length sweep

def sizing_with(tmp_path, points):
    lines = ['groups = ["a", "b"]', ""]
    for widths, rsnm, verified in points:
        lines += ["[[front]]", f"widths = {json.dumps(widths)}", f"rsnm_mv = {rsnm}", f'verified = "{verified}"', ""]
    path = tmp_path / "sizing.toml"
    path.write_text("\n".join(lines))
    return path


def test_sweep_takes_the_highest_verified_rsnm_in_both_orders(tmp_path):
    sweep = study("length_sweep")
    low, high = ([0.2, 0.3], 170.0, "passed"), ([0.4, 0.5], 184.0, "passed")
    failed = ([0.6, 0.7], 190.0, "failed")
    for points in ([low, high, failed], [failed, high, low]):
        widths, rsnm = sweep.best_front_point(sizing_with(tmp_path, points))
        assert widths == {"a": 0.4, "b": 0.5} and rsnm == 184.0


def test_sweep_refuses_a_front_without_verified_points(tmp_path):
    with pytest.raises(SystemExit, match="no verified point"):
        study("length_sweep").best_front_point(sizing_with(tmp_path, [([0.2, 0.3], 170.0, "failed")]))


def test_sweep_refuses_a_missing_or_garbled_sizing(tmp_path):
    sweep = study("length_sweep")
    with pytest.raises(SystemExit, match="no sizing file"):
        sweep.best_front_point(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[front]\n")
    with pytest.raises(SystemExit, match="garbled.toml"):
        sweep.best_front_point(tmp_path / "garbled.toml")


# Crossings

def crossing_run(crossings, bench, corner, vdd, name="rhsp16t"):
    block = crossings.BLOCKS[name]
    corners = crossings.load(block.limits)["corner"]
    passive = crossings.load(block.passive)["corner"]
    rows = crossings.applying(block, bench, corner, corners)
    place = next(entry for entry in corners + passive if entry["name"] == corner)
    return crossings.Run(block, bench, place, vdd, block.config if place in corners else block.passive, rows)


def test_crossing_reads_figure_and_verdicts():
    crossings = study("crossings")
    run = crossing_run(crossings, "rsnm", "sf_125", 1.08)
    error = crossings.parse(run, (FIXTURES / "rsnm_sf_125_1.08.out").read_text())
    print(run.line())
    assert error == ""
    assert run.value == 224.888 and run.unit == "mV" and run.status == "met"
    assert [row["row"] for row in run.checked] == ["rsnm", "rsnm_supply"]


def test_crossing_missed_row_is_recorded():
    crossings = study("crossings")
    run = crossing_run(crossings, "rsnm", "sf_125", 1.08)
    text = (FIXTURES / "rsnm_sf_125_1.08.out").read_text().replace("row rsnm_supply, met: 224.888",
                                                                  "row rsnm_supply, missed: 149.9")
    assert crossings.parse(run, text) == ""
    assert run.status == "missed"


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "no line for rsnm sf_125 vdd=1.08"),
    (lambda text: text.replace("rsnm_mv=224.89", "rsnm_mv=none"), "rsnm_mv=none"),
    (lambda text: text.replace("row rsnm_supply, met: 224.888 mV (at least 150)", "row rsnm_supply, met: garbled"),
     "row rsnm_supply, met: garbled"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("row rsnm_supply")),
     "row rsnm_supply, not run"),
])
def test_crossing_missing_or_garbled_output_fails(garble, message):
    crossings = study("crossings")
    run = crossing_run(crossings, "rsnm", "sf_125", 1.08)
    error = crossings.parse(run, garble((FIXTURES / "rsnm_sf_125_1.08.out").read_text()))
    print(error)
    assert message in error


@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_monte_carlo_band_against_signoff_sigma(tmp_path, monkeypatch, reverse):
    crossings = study("crossings")
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    run = crossing_run(crossings, "rsnm_mc", "tt_27", 1.08)
    (run.folder / "spec").mkdir(parents=True)
    lines = (FIXTURES / "rsnm_mc_tt_27_1.08.values.csv").read_text().splitlines()
    (run.folder / "spec" / "values.csv").write_text("\n".join(lines[:1] + (lines[:0:-1] if reverse else lines[1:])))
    assert crossings.parse(run, (FIXTURES / "rsnm_mc_tt_27_1.08.out").read_text()) == ""
    print(run.line())

    # band 208.90 to 259.68 mV: mean is the middle, sigma a sixth; signoff printed sigma 8.46 mV
    assert run.value == pytest.approx(208.8956)
    assert run.mean == pytest.approx((208.8956 + 259.6832) / 2, abs=1e-3)
    assert run.sigma == pytest.approx(8.46, abs=0.005)


# Crossings of the sense amplifier and the array

@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_offset_band_at_the_high_supply_in_both_orders(tmp_path, monkeypatch, reverse):
    crossings = study("crossings")
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    run = crossing_run(crossings, "offset", "ff_125", 1.32, "sense_amp")
    assert [row["name"] for row in run.rows] == ["sa_offset"]
    (run.folder / "spec").mkdir(parents=True)
    lines = (FIXTURES / "offset_ff_125_1.32.values.csv").read_text().splitlines()
    (run.folder / "spec" / "values.csv").write_text("\n".join(lines[:1] + (lines[:0:-1] if reverse else lines[1:])))
    assert crossings.parse(run, (FIXTURES / "offset_ff_125_1.32.out").read_text()) == ""
    print(run.line())

    # band -51.17 to 53.52 mV: the upper end sets the row, signoff printed sigma 17.4 mV for the samples
    assert run.value == pytest.approx(53.51856) and run.status == "missed"
    assert run.mean == pytest.approx((53.51856 - 51.17482) / 2, abs=1e-3)
    assert run.sigma == pytest.approx(17.4, abs=0.05)


def resolve_text(binding, stretch):
    text = (FIXTURES / "resolve_sf_125_1.08.out").read_text()
    if binding == "missed":
        text = text.replace("row sa_resolve, met: 1 (at least 1)", "row sa_resolve, missed: 0 (at least 1)")
    if stretch == "met":
        text = text.replace("row sense_delay, missed: 278.802 ps", "row sense_delay, met: 178.802 ps")
    return text


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("binding, stretch, status", [
    ("met", "missed", "stretch missed"), ("missed", "met", "missed"), ("missed", "missed", "missed"),
    ("met", "met", "met")])
def test_crossing_stretch_miss_is_told_from_a_binding_miss(binding, stretch, status, reverse):
    crossings = study("crossings")
    run = crossing_run(crossings, "resolve", "sf_125", 1.08, "sense_amp")
    assert [row["name"] for row in run.rows] == ["sa_resolve", "sense_delay"]
    if reverse:
        run.rows.reverse()
    assert crossings.parse(run, resolve_text(binding, stretch)) == ""
    print(run.line())
    assert run.status == status
    assert run.figures["delay_ps"] == 278.8


def test_crossing_pattern_takes_wrong_bits_and_split():
    crossings = study("crossings")
    run = crossing_run(crossings, "pattern", "sf_125", 1.08, "sram8x8")
    assert crossings.parse(run, (FIXTURES / "pattern_sf_125_1.08.out").read_text()) == ""
    print(run.line())
    assert run.value == 242.0 and run.status == "missed"
    assert run.figures["least_split_mv"] == 131.76 and run.figures["split_delay_ps"] == 118.08


def test_crossing_plans_the_sense_amplifier_and_array_cases():
    crossings = study("crossings")
    runs = crossings.plan(crossings.BLOCKS["sense_amp"])
    offsets = [run for run in runs if run.bench == "offset"]
    assert len(offsets) == 5 * 2 + 4 * 3
    assert {run.corner["name"] for run in offsets} == set(crossings.PATTERN_CORNERS) | {
        "ss_m55_bcs", "ss_125_bcs", "ff_m55_wcs", "ff_125_wcs"}
    assert all([row["name"] for row in run.rows] == ["sa_offset"] for run in offsets)
    assert len([run for run in runs if run.bench == "resolve"]) == 9 * 2 + 4 * 3

    # every row of the array is judged at the passive crossings too, and the longest runs start first
    runs = crossings.plan(crossings.BLOCKS["sram8x8"])
    assert len(runs) == 2 * (5 * 2 + 4 * 3)
    assert [run.bench for run in runs] == ["pattern"] * 22 + ["column_read"] * 22
    assert all([row["name"] for row in run.rows] == [run.bench, run.bench + "_reads"] for run in runs)
    cell = crossings.plan(crossings.BLOCKS["rhsp16t"], ["hold", "rsnm_mc"], ["ss_m55", "tt_27"])
    assert [run.bench for run in cell[:2]] == ["rsnm_mc", "rsnm_mc"]
    assert [run.rows for run in cell if run.bench == "hold" and run.corner["name"] == "ss_m55"] == [[], []]


def test_crossing_refuses_an_unknown_bench_or_corner():
    crossings = study("crossings")
    with pytest.raises(SystemExit, match="sram8x8 has no bench resolve; there are pattern, column_read"):
        crossings.plan(crossings.BLOCKS["sram8x8"], ["resolve"])
    with pytest.raises(SystemExit, match="no corner tt_200"):
        crossings.plan(crossings.BLOCKS["sense_amp"], None, ["tt_200"])


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"block": "sram4x4", "runs": []})])
def test_crossing_tables_refuse_a_missing_or_garbled_summary(tmp_path, text):
    crossings = study("crossings")
    path = tmp_path / "summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit, match="is no study summary"):
        crossings.tables(path)


# Strike after a write

def test_strike_after_write_moves_every_time_of_the_deck():
    module = study("strike_after_write")
    text = module.deck(20)
    for line in (".param at=21.6n", "find pairs at=21.5n", "find pairs at=41.6n", "find delivered at=41.6n",
                 "tran 1p 41.7n 0 10p"):
        assert line in text
    for old in module.TIMES:
        assert old not in text


def test_strike_after_write_refuses_a_deck_without_its_times(tmp_path, monkeypatch):
    module = study("strike_after_write")
    bench = tmp_path / "seu.sp"
    bench.write_text(module.BENCH.read_text().replace("at=21n", "at=22n"))
    monkeypatch.setattr(module, "BENCH", bench)
    with pytest.raises(SystemExit, match="no longer holds 'at=21n'"):
        module.deck(20)


def test_strike_after_write_steps_at_10_ps_without_the_forced_steps():
    text = study("strike_after_write").deck(20)
    assert "vsteps" not in text and "rsteps" not in text
    assert "tran 1p 41.7n 0 10p" in text


def test_strike_after_write_refuses_a_deck_without_its_forced_steps(tmp_path, monkeypatch):
    module = study("strike_after_write")
    bench = tmp_path / "seu.sp"
    bench.write_text(module.BENCH.read_text().replace("rsteps steps 0 1meg", "rsteps steps 0 2meg"))
    monkeypatch.setattr(module, "BENCH", bench)
    with pytest.raises(SystemExit, match="no longer holds its forced steps"):
        module.deck(20)


def test_strike_after_write_writes_each_cell_from_the_opposite_state():
    text = study("strike_after_write").deck(20)
    assert "xq blone blbone wl wwl vdd 0 rhsp16t" in text
    assert "xqb blzero blbzero wl wwl vdd 0 rhsp16t" in text
    assert ".nodeset v(xq.q)=0 v(xq.qb)={0.8*vdd}" in text
    assert ".nodeset v(xqb.q)={0.8*vdd} v(xqb.qb)=0" in text
    assert "vbl bl 0" not in text


def test_strike_after_write_table_names_the_flipped_nodes():
    module = study("strike_after_write")
    holds = {case: False for case in ("q", "s0", "qb", "s1")}
    results = {("fs_m55", settle): dict(holds, q=settle < 300, qb=settle < 100) for settle in module.SETTLES}
    table = module.table(results, ["fs_m55"])
    print(table)
    assert "| fs_m55 | Q, QB flip | Q, QB flip | Q, QB flip | Q flip | holds | holds |" in table


# After-access strikes in the crossings and the margin study

def test_crossing_after_access_takes_the_upsets_not_the_case_count():
    crossings = study("crossings")
    run = crossing_run(crossings, "seu_access", "fs_m55", 1.08)
    assert [row["name"] for row in run.rows] == ["seu_access", "seu_access_cases"]
    assert crossings.parse(run, (FIXTURES / "seu_access_fs_m55_1.08.out").read_text()) == ""
    assert run.value == 0.0 and run.bound == "at most 0" and run.status == "met"
    assert run.figures["upsets"] == 0.0 and run.figures["cases"] == 24.0


def test_crossing_after_access_upset_is_a_missed_row():
    crossings = study("crossings")
    run = crossing_run(crossings, "seu_access", "fs_m55", 1.08)
    text = (FIXTURES / "seu_access_fs_m55_1.08.out").read_text()
    text = text.replace("upsets=0,", "upsets=2,").replace("row seu_access, met: 0 (at most 0)",
                                                          "row seu_access, missed: 2 (at most 0)")
    assert crossings.parse(run, text) == ""
    assert run.value == 2.0 and run.status == "missed"


@pytest.mark.parametrize("first, upset, agree", [
    (450.0, 430.5, True), (450.0, 450.0, True), (450.0, 425.0, False), (450.0, 455.0, False),
    (None, None, True), (None, 995.0, False), (450.0, None, False)])
def test_margin_bisection_against_the_sweep_step(first, upset, agree):
    assert study("access_margin").agrees(first, upset) == agree


# Step limit of the after-access bisection

def test_access_steps_refuses_a_missing_netlist(tmp_path, capsys):
    assert study("access_steps").main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path)]) == 2
    assert "is missing" in capsys.readouterr().err


# Back-to-back reads

def test_back_to_back_reads_one_row_the_stated_times_in_a_row():
    module = study("back_to_back")
    for hold in (True, False):
        schedule = module.plan(reads=6, hold=hold)
        rows = [row for _, row in schedule.reads]
        assert rows == [7] * 12 + [0] * 12
        for first in range(0, 24, 6):
            selects = [select for select, _ in schedule.reads[first:first + 6]]
            assert selects == pytest.approx([selects[0] + step * module.make_pattern.CYCLE for step in range(6)])

        # one write of each word before its run of reads, and none inside a run
        writes = [time for wave in schedule.wsel for (time, level), (_, after) in zip(wave.points, wave.points[1:])
                  if after and not level]
        assert len(writes) == 4
        for first in range(0, 24, 6):
            assert not [time for time in writes if schedule.reads[first][0] < time < schedule.reads[first + 5][0]]
    text = module.deck(hold=True)
    assert "tran 10p 120.6n 0 250p" in text and "rise=12" in text
    assert "wrdata back_to_back_nodes.dat v(pcb) v(xdut.xr7c0.s0)" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_back_to_back_pick_takes_the_least_over_reads_in_both_orders(reverse):
    records = [{"row": 7, "word": "checkerboard", "position": position, "split_mv": split}
               for position, split in ((1, 107.4), (2, 95.9), (3, 102.6), (1, 133.1), (2, 118.5), (3, 96.2))]
    picked = study("back_to_back").pick(records[::-1] if reverse else records)
    assert picked["first"] == 107.4 and picked["later"] == 95.9 and picked["position"] == 2
    assert picked["least"] == 95.9


@pytest.mark.parametrize("text, message", [
    (None, "no such data file"),
    ("0 1.2 0 0\n", "back_to_back.dat:1: 4 fields, expected 118"),
    ("not a number\n", "back_to_back.dat:1: unreadable line"),
])
def test_back_to_back_missing_or_garbled_data_fails(tmp_path, monkeypatch, capsys, text, message):
    from hoist import measures
    module = study("back_to_back")
    if text is not None:
        (tmp_path / module.DATA).write_text(text)
    with pytest.raises(measures.MeasureError, match=message):
        module.measure(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert module.post() == 1
    assert message in capsys.readouterr().err


# Planted fault wide_s_pullups

def sampled_clone(root, figures):
    """A clone folder with the post logs of WWTV samples, figures mapping seed to WWTV (mV)."""
    for seed, value in figures.items():
        folder = root / "build/study/wide_s_pullups/samples_1.08/spec/wwtv" / f"ss_m55_vdd_1.08_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"wwtv_mv = {value}\n")
    return root


@pytest.mark.parametrize("good", [{1: 371.4, 2: 380.0}, {1: 380.0, 2: 371.4}])
def test_wide_s_pullups_pairs_the_worst_sample_in_both_orders(tmp_path, capsys, good):
    module = study("wide_s_pullups")
    worst = min(good, key=good.get)
    faulted = {seed: value - (1.0 if seed == worst else 5.0) for seed, value in good.items()}
    module.sample_tables(sampled_clone(tmp_path / "good", good), sampled_clone(tmp_path / "faulted", faulted))
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| ss_m55 1.08"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[1:5] == ["2", str(worst), "371.40", "370.40"]


def test_wide_s_pullups_names_a_sample_without_a_figure(tmp_path, capsys):
    module = study("wide_s_pullups")
    good = sampled_clone(tmp_path / "good", {1: 371.4, 2: 380.0, 3: 376.0})
    faulted = sampled_clone(tmp_path / "faulted", {1: 370.4, 2: 379.0, 3: 375.0})
    (faulted / "build/study/wide_s_pullups/samples_1.08/spec/wwtv/ss_m55_vdd_1.08_sample_2/post.log").write_text(
        "wwtv: stored 0 cell starts in the wrong state\n")
    module.sample_tables(good, faulted)
    out = capsys.readouterr().out
    assert "no figure from faulted ss_m55_vdd_1.08 seed 2" in out
    assert "| ss_m55 1.08 | 2 |" in out


def test_wide_s_pullups_refuses_garbled_wwtv_data(tmp_path):
    module = study("wide_s_pullups")
    (tmp_path / "wwtv.dat").write_text("0 1.2 0 garbled\n")
    with pytest.raises(Exception, match="(?i)unreadable|garbled|vectors|rows|column"):
        module.split_trip(tmp_path)


@pytest.mark.parametrize("case, one", [("wwtv_unequal", 600.0), ("wwtv_unequal_reversed", 540.0)])
def test_wide_s_pullups_later_crossing_is_the_post_scripts_trip(tmp_path, case, one):
    # the later of the two crossings is the figure that hoist.post wwtv prints for a stored 1
    module = study("wide_s_pullups")
    (tmp_path / "wwtv.dat").write_text((ROOT / "tests" / "cases" / f"{case}.dat").read_text())
    trips = module.split_trip(tmp_path)
    assert 1e3 * min(trips["storage"], trips["inner"]) == pytest.approx(one, abs=0.5)


# Strikes while the cell is read

NETLIST_LINES = """.subckt rhsp16t BL BLB WL WWL VDD VSS
XP8 BL WL S1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XP1 BLB WL S0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN7 nc QB VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
XN2 nd Q VSS VSS sg13_lv_nmos w=0.425u l=0.13u ng=1 m=1
.ends
"""


def test_read_attempts_regate_decouple_resize_and_wire():
    attempts = study("seu_read_attempts")
    text = attempts.variant(NETLIST_LINES, {**attempts.DECOUPLE, **attempts.REGATE},
                            {"access_p": (0.8, 0.2), "read_partner": (None, 0.15)}, wired=True)
    assert "XP8 BL WL nc VDD sg13_lv_pmos w=0.8u l=0.2u" in text
    assert "XP1 BLB WL nd VDD sg13_lv_pmos w=0.8u l=0.2u" in text
    assert "XN7 nc S0 VSS VSS sg13_lv_nmos w=0.425u l=0.15u" in text
    assert "XN2 nd S1 VSS VSS sg13_lv_nmos w=0.425u l=0.15u" in text
    assert text.index("Cwire_s0 S0 VSS 3.0f") < text.index(".ends")
    assert "Cwire_s1 S1 VSS 3.0f" in text
    assert "Cwire" not in attempts.variant(NETLIST_LINES, attempts.REGATE, {}, wired=False)


def test_read_attempts_refuse_a_netlist_without_the_edited_line():
    attempts = study("seu_read_attempts")
    with pytest.raises(SystemExit, match="no line 'XN2 nd Q VSS VSS'"):
        attempts.variant(NETLIST_LINES.replace("XN2 nd Q", "XN2 nd QB"), attempts.REGATE, {}, wired=False)
    with pytest.raises(SystemExit, match="no device N6"):
        attempts.variant(NETLIST_LINES, {}, {"pulldown": (0.15, None)}, wired=False)


def test_read_attempts_failed_run_is_never_zero_upsets(tmp_path):
    attempts = study("seu_read_attempts")
    missing = attempts.upsets(tmp_path)
    assert isinstance(missing, str) and missing.startswith("failed run: ")
    assert attempts.shown(missing) == missing
    (tmp_path / "seu_read.txt").write_text("supply = 1.2\ngarbage\n")
    assert attempts.upsets(tmp_path).startswith("failed run: ")
    assert attempts.shown([]) == "0"
    assert attempts.shown(["q_fall", "qb_mid"]) == "2: q_fall, qb_mid"


def test_read_attempts_write_trip_tells_no_write_from_a_failed_run(tmp_path, monkeypatch):
    attempts = study("seu_read_attempts")
    from hoist.measures import MeasureError

    def never(folder):
        raise MeasureError("stored 1 cell is never written")
    monkeypatch.setattr(attempts.post, "wwtv", never)
    assert attempts.write_trip(tmp_path) == "not written"
    monkeypatch.setattr(attempts.post, "wwtv", lambda folder: {"wwtv_mv": 203.34})
    assert attempts.write_trip(tmp_path) == "203.3 mV"
    monkeypatch.undo()
    assert attempts.write_trip(tmp_path).startswith("failed run: ")


def test_read_attempts_gate_assignments_are_mirrored_and_hold_the_committed_one():
    attempts = study("seu_read_attempts")
    found = attempts.gate_assignments()
    assert len(found) == 16
    assert sum(1 for _, edits in found if not edits) == 1
    for gates, edits in found:
        for left, right in attempts.STACK_MIRROR.items():
            assert gates[right] == attempts.NODE_MIRROR[gates[left]]
        for old, new in edits.items():
            assert old.split()[0] == new.split()[0] and old != new
    regated = next(edits for gates, edits in found if gates["N7"] == "S0" and gates["P5"] == "QB"
                   and gates["N5"] == "S1" and gates["P7"] == "Q")
    assert regated == attempts.REGATE


@pytest.mark.parametrize("reverse", [False, True])
def test_read_attempts_spread_takes_least_and_most_in_both_orders(reverse):
    attempts = study("seu_read_attempts")
    results = [["q_fall"], ["q_fall", "q_mid", "qb_fall"], []]
    assert attempts.spread(results[::-1] if reverse else results) == "0 to 3"
    assert attempts.spread([["q_fall"], ["qb_mid"]]) == "1"


def test_read_attempts_spread_counts_failed_runs_with_their_reason():
    attempts = study("seu_read_attempts")
    failed = "failed run: the read of a stored 1 draws only 0.002 uA from its bit line"
    assert attempts.spread([failed, failed]) == \
        "failed run at 2 of 2 corners (the read of a stored 1 draws only 0.002 uA from its bit line)"
    assert attempts.spread([["q_fall"], failed]).startswith("1, failed run at 1 of 2 corners")


def test_read_attempts_draw_sizes_on_the_grid_and_from_the_seed():
    attempts = study("seu_read_attempts")
    import random
    first = [attempts.draw_sizes(random.Random(21)) for _ in range(2)]
    assert first[0] == first[1]
    for sizes in (attempts.draw_sizes(random.Random(seed)) for seed in range(20)):
        assert set(sizes) == set(attempts.GROUPS)
        for group, (width, length) in sizes.items():
            assert attempts.WIDTHS_UM[0] - 0.0025 <= width <= attempts.WIDTHS_UM[1] + 0.0025
            assert abs(width / 0.005 - round(width / 0.005)) < 1e-6
            assert length in attempts.LENGTHS_UM and (group != "access_n" or length == 0.13)


def sized_found(attempts, entries):
    """A random-sizing result of both families from {sample: (wwtv list, upsets list)}, others missing the row."""
    found, drawn = {}, {}
    for family in attempts.SIZED_FAMILIES:
        for sample in range(attempts.SIZED_COUNT):
            trips, counts = entries.get(sample, ([None, None], [None] * 4))
            found[(family, sample)] = {"wwtv": list(trips), "seu_read": list(counts)}
            drawn[(family, sample)] = {"access_p": (0.5, 0.13)}
    return found, drawn


@pytest.mark.parametrize("reverse", [False, True])
def test_read_attempts_sized_summary_counts_and_picks_the_nearest_miss(reverse):
    attempts = study("seu_read_attempts")
    entries = {3: ([260.0, 251.0], [0, 2, 0, 0]), 7: ([300.0, 249.9], [0, 0, 0, 0]),
               9: ([310.0, 270.0], [0, 1, 0, 0]), 11: ([120.0, 0.0], [0, 0, 0, 0])}
    if reverse:
        entries = dict(reversed(list(entries.items())))
    lines = attempts.sized_summary(*sized_found(attempts, entries))
    row = next(line for line in lines if line.startswith("| N2 on S1, N7 on S0 |"))
    # samples 7 and 11 hold every strike, 7 with the better least WWTV; 3 and 9 write, 9 with fewer upsets
    assert [cell.strip() for cell in row.strip("|").split("|")][3:8] == ["2", "249.9 mV", "2", "1", "0"]
    assert any("sample 9 " in line and "upsets tt_27 0, ff_125 1" in line for line in lines)


def test_read_attempts_sized_summary_counts_a_failed_run_as_a_miss():
    attempts = study("seu_read_attempts")
    entries = {4: ([300.0, 300.0], [0, None, 0, 0]), 5: ([None, 300.0], [0, 0, 0, 0])}
    lines = attempts.sized_summary(*sized_found(attempts, entries))
    row = next(line for line in lines if line.startswith("| N2 on S1, N7 on S0 |"))
    assert [cell.strip() for cell in row.strip("|").split("|")][3:8] == ["1", "0.0 mV", "1", "8", "0"]


def test_read_attempts_trip_spread_tells_written_from_unwritten():
    attempts = study("seu_read_attempts")
    assert attempts.trip_spread(["300.0 mV", "250.5 mV"]) == "250.5 to 300.0 mV"
    assert attempts.trip_spread(["250.5 mV", "not written", "300.0 mV"]) == \
        "250.5 to 300.0 mV, not written at 1 of 3 corners"
    assert attempts.trip_spread(["not written"]) == "not written at 1 of 1 corners"


def test_read_attempts_nearest_writing_takes_fewest_upsets_in_both_orders():
    attempts = study("seu_read_attempts")
    family = next(iter(attempts.SIZED_FAMILIES))
    for reverse in (False, True):
        entries = {3: ([260.0, 251.0], [0, 2, 0, 0]), 9: ([310.0, 270.0], [0, 1, 0, 0]),
                   12: ([310.0, 270.0], [0, 1, 0, None])}
        if reverse:
            entries = dict(reversed(list(entries.items())))
        found, _ = sized_found(attempts, entries)
        assert attempts.nearest_writing(found, family) == 9
    found, _ = sized_found(attempts, {5: ([249.9, 300.0], [0, 0, 0, 0])})
    assert attempts.nearest_writing(found, family) is None


def test_read_attempts_s0_read_level_against_an_operating_point(tmp_path):
    # the study's transient read level of S0 on the schematic at tt_27, against a DC operating point
    attempts = study("seu_read_attempts")
    from hoist import ngspice
    netlist = ROOT / "build" / "netlist" / "rhsp16t.spice"
    corner = ngspice.load_corners(ROOT / "signoff" / "rhsp16t.limits.toml")["tt_27"]
    (tmp_path / "tran.sp").write_text(attempts.OP_DECK)
    levels = ngspice.run(ngspice.compose(tmp_path / "tran.sp", [netlist], corner), tmp_path / "tran")
    (tmp_path / "op.sp").write_text("\n".join([
        "* read bias operating point", "xc bl blb 0 0 vdd 0 rhsp16t", "vdd vdd 0 {vdd}", "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}", ".nodeset v(xc.q)={0.8*vdd} v(xc.qb)=0 v(xc.s1)={vdd} v(xc.s0)={0.2*vdd}",
        ".control", "op", 'echo "s0_op = $&v(xc.s0)"', 'echo "current_op = $&i(vblb)"', ".endc", ".end", ""]))
    point = ngspice.run(ngspice.compose(tmp_path / "op.sp", [netlist], corner), tmp_path / "op")
    assert levels["q_read"] > 0.9 and 0.5 < point["s0_op"] < 1.2
    assert levels["s0_read"] == pytest.approx(point["s0_op"], abs=0.005)
    assert levels["read_current"] == pytest.approx(-point["current_op"], rel=0.02)
