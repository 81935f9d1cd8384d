import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import make_pattern  # noqa: E402


def level_at(points, t):
    """Piecewise-linear value of a list of (time, high) corners."""
    for (t0, h0), (t1, h1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            if t1 == t0:
                return float(h1)
            return h0 + (h1 - h0) * (t - t0) / (t1 - t0)
    return float(points[-1][1])


def test_hundred_distinct_events_in_order():
    pattern = make_pattern.events()
    assert len(pattern) == 100
    assert len(set(pattern)) == 100
    assert pattern == sorted(pattern)
    assert all(0 <= cycle < make_pattern.CYCLES for cycle, _ in pattern)
    assert {synapse for _, synapse in pattern} <= set(range(8))


def test_pattern_is_fixed_by_its_seed():
    assert make_pattern.events() == make_pattern.events()
    assert make_pattern.events(seed=1) != make_pattern.events(seed=2)


def test_edges_straddle_the_sampling_edge():
    points = make_pattern.pwl_points([False, True, True, False, True], start_us=60.0)
    assert points == [
        (0.0, False),
        (60.5, False), (60.502, True),
        (62.5, True), (62.502, False),
        (63.5, False), (63.502, True),
        (64.5, True), (64.502, False),
    ]


def test_every_event_is_high_at_its_edge_and_low_elsewhere():
    pattern = make_pattern.events()
    for synapse in range(8):
        cycle_levels = make_pattern.levels(pattern, synapse)
        points = make_pattern.pwl_points(cycle_levels)
        for cycle, high in enumerate(cycle_levels):
            edge = make_pattern.START_US + cycle
            assert level_at(points, edge) == (1.0 if high else 0.0)


def test_sources_and_weights_are_written(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["make_pattern.py", str(tmp_path)])
    make_pattern.main()
    deck = (tmp_path / "pattern.inc").read_text().splitlines()
    assert sum(line.startswith("vev") for line in deck) == 8
    assert "xw7_3 w7_3 pin level={vdd}" in deck
    assert "xw0_0 w0_0 pin level=0" in deck
    table = (tmp_path / "pattern.txt").read_text().splitlines()
    assert len([line for line in table if not line.startswith("#")]) == 100


def test_too_many_events_fail():
    with pytest.raises(ValueError):
        make_pattern.events(count=make_pattern.CYCLES * 8 + 1)


def test_committed_pattern_is_current(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["make_pattern.py", str(tmp_path)])
    make_pattern.main()
    for name in ("pattern.inc", "pattern.txt"):
        assert (tmp_path / name).read_text() == (ROOT / "tests/cases" / name).read_text()
