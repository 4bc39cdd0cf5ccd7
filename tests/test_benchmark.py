"""Search benchmark: hypervolume against a hand calculation"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def benchmark():
    spec = importlib.util.spec_from_file_location("search_benchmark", ROOT / "study" / "search_benchmark.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_two_boxes_against_inclusion_exclusion():
    # boxes of 1 and 1 um4 that share 0.5: the union is 1.5
    rows = [(-1.0, -1.0, -1.0, -1.0), (-2.0, -0.5, -1.0, -1.0)]
    assert benchmark().hypervolume(rows, (0.0, 0.0, 0.0, 0.0)) == pytest.approx(1.5)


def test_one_point_against_the_reference():
    # 200 mV RSNM, 500 mV WWTV, 0.5 nW, 45 um2 against (-165, -275, 0.9, 60)
    volume = 35.0 * 225.0 * 0.4 * 15.0
    assert benchmark().hypervolume([(-200.0, -500.0, 0.5, 45.0)]) == pytest.approx(volume)


def test_point_outside_the_reference_adds_nothing():
    module = benchmark()
    inside = [(-200.0, -500.0, 0.5, 45.0)]
    assert module.hypervolume(inside + [(-300.0, -600.0, 0.2, 61.0)]) == pytest.approx(module.hypervolume(inside))
    assert module.hypervolume([]) == 0.0


def test_garbled_points_file_fails(tmp_path):
    module = benchmark()
    path = tmp_path / "points.json"
    path.write_text("{not json")
    with pytest.raises(module.search.SearchError, match="garbled"):
        module.load_points(path)
    with pytest.raises(module.search.SearchError, match="no points"):
        module.load_points(tmp_path / "absent.json")
