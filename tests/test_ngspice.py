"""Runner: corners, errors and figure parsing"""

from pathlib import Path

import pytest

from hoist import ngspice

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rhsp16t.limits.toml"


def test_corners_come_from_limits():
    corners = ngspice.load_corners(LIMITS)
    assert len(corners) == 9
    assert corners["ss_m55"]["process"] == "ss" and corners["ss_m55"]["temp"] == -55


def test_missing_limits_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no such limits file"):
        ngspice.load_corners(tmp_path / "absent.limits.toml")


def test_garbled_limits_fails(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = tt\n')
    with pytest.raises(ngspice.SpiceError):
        ngspice.load_corners(path)


def test_wrong_kit_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('kit = "nokit"\n[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ngspice.SpiceError, match="nokit"):
        ngspice.load_corners(path)


def test_ngspice_error_voids_run(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(deck, tmp_path)


def test_figures_parsed():
    figures = ngspice.parse("noise\nhold_power_nw = 0.6863\nq_one_v = 9.8e-01\n")
    assert figures == {"hold_power_nw": 0.6863, "q_one_v": 0.98}


def test_unknown_command_voids_run(tmp_path):
    deck = "* unknown command\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nnosuchcommand 3\n.endc\n.end\n"
    with pytest.raises(ngspice.SpiceError, match="no such command"):
        ngspice.run(deck, tmp_path)


def test_garbled_figure_fails():
    with pytest.raises(ngspice.SpiceError, match="unreadable figure"):
        ngspice.parse("hold_power_nw = 0.68.63\n")


def test_missing_netlist_voids_run(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* missing cell\nx1 a 0 rhsp16t_absent\n.control\nop\n.endc\n.end\n")
    corner = ngspice.load_corners(LIMITS)["tt_27"]
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(ngspice.compose(deck, [tmp_path / "absent.spice"], corner), tmp_path / "run")
