"""Electric quality metric: formula, least critical charge and drawn area"""

from pathlib import Path

import klayout.db as db
import pytest

from hoist import eqm

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "rhsp16t.gds"

FIGURES = {"qcrit_fc": 1000.0, "rsnm_mv": 200.0, "wwtv_mv": 500.0, "hold_power_nw": 0.5,
           "wat_ps": 20.0, "rat_ps": 100.0, "area_um2": 40.0}


def test_metric_by_hand():
    # 1000 x 200 x 500 / (0.5 x 20 x 100 x 40) = 1e8 / 4e4
    assert eqm.eqm(FIGURES) == pytest.approx(2500.0)


def test_larger_access_time_lowers_metric():
    slower = dict(FIGURES, rat_ps=200.0)
    assert eqm.eqm(slower) == pytest.approx(eqm.eqm(FIGURES) / 2)


@pytest.mark.parametrize("order", [(120.0, 1000.0, 1000.0, 1000.0), (1000.0, 1000.0, 1000.0, 120.0)])
def test_least_qcrit_is_taken(order):
    lines = [("qcrit_q_fc", value) for value in order] + [("qcrit_fc", value) for value in order]
    assert eqm.least_qcrit(lines) == 120.0


def test_pair_charge_is_not_a_single():
    lines = [("qcrit_fc", 1000.0)] * 3 + [("qcrit_pair_fc", 4.3)]
    with pytest.raises(eqm.MetricError, match="3 single-node"):
        eqm.least_qcrit(lines)


@pytest.mark.parametrize("name", [name for name, _ in eqm.TERMS])
def test_missing_figure_fails(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(eqm.MetricError, match=name):
        eqm.eqm(figures)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_non_positive_figure_fails(value):
    with pytest.raises(eqm.MetricError, match="not a positive"):
        eqm.eqm(dict(FIGURES, hold_power_nw=value))


def test_area_from_drawn_boundary():
    # the placement boundary of the committed sizing is 8.33 um by 5.07 um
    assert eqm.drawn_area(GDS) == pytest.approx(8.33 * 5.07, abs=1e-3)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(eqm.MetricError, match="no such layout"):
        eqm.drawn_area(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    with pytest.raises(eqm.MetricError):
        eqm.drawn_area(path)


def test_layout_without_boundary_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("rhsp16t")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 200, 200))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(eqm.MetricError, match="placement boundary"):
        eqm.drawn_area(path)


# Runs of every bench

NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"


def test_command_prints_metric_of_its_figures(tmp_path, capsys):
    print("eqm: every bench at tt_27 on the schematic", flush=True)
    assert eqm.main(["--netlist", str(NETLIST), "--folder", str(tmp_path), "--jobs", "2"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    assert eqm.eqm(printed) == pytest.approx(printed["eqm"], rel=1e-5)


def test_command_refuses_unknown_corner(tmp_path, capsys):
    assert eqm.main(["--corner", "tt_99", "--folder", str(tmp_path)]) == 1
    assert "no corner tt_99" in capsys.readouterr().err


def test_command_refuses_missing_netlist(tmp_path, capsys):
    assert eqm.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path)]) == 1
    assert "no such netlist" in capsys.readouterr().err
