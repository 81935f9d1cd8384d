import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rule_margins  # noqa: E402


def write_gds(path, shapes):
    """shapes: (gds layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in output:\n{output}")


def run(path, capsys):
    code = rule_margins.main([str(path)])
    return code, capsys.readouterr().out


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def n_area(x, y, width=1, height=1):
    return [(1, 0, x, y, x + width, y + height)]


# latch-up ties

def test_tie_within_reach(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", n_area(0, 0) + tie(19, 0))
    code, out = run(gds, capsys)
    assert code == 0
    # 19 um to the far corner, less the sampling allowance of 0.035 um
    assert figure(out, "lub_margin_um") == pytest.approx(1.0, abs=0.04)


def test_tie_out_of_reach(tmp_path, capsys):
    gds = write_gds(tmp_path / "b.gds", n_area(0, 0) + tie(21, 0))
    code, out = run(gds, capsys)
    assert code == 0
    assert figure(out, "lub_margin_um") == pytest.approx(-1.0, abs=0.04)


def test_every_part_of_a_long_area_counts(tmp_path, capsys):
    # The area touches the tie's reach, but its far end lies 29 um away.
    gds = write_gds(tmp_path / "c.gds", n_area(0, 0, width=30) + tie(31, 0))
    code, out = run(gds, capsys)
    assert figure(out, "lub_margin_um") == pytest.approx(20 - 31, abs=0.04)


def test_area_inside_a_well_is_not_judged(tmp_path, capsys):
    shapes = n_area(0, 0) + [(31, 0, -1, -1, 2, 2)] + n_area(30, 0) + tie(32, 0)
    code, out = run(write_gds(tmp_path / "d.gds", shapes), capsys)
    assert figure(out, "lub_margin_um") == pytest.approx(20 - 2, abs=0.04)


def test_no_tie_at_all_fails_the_rule(tmp_path, capsys):
    code, out = run(write_gds(tmp_path / "e.gds", n_area(0, 0)), capsys)
    assert "lub_margin_um = -inf" in out


# wide-line spacing

def metal1_pair(space, run=5.0, wide=0.5):
    return [(8, 0, 0, 0, wide, run), (8, 0, wide + space, 0, wide + space + 0.16, run)]


def test_metal1_space_beside_wide_line_met(tmp_path, capsys):
    code, out = run(write_gds(tmp_path / "f.gds", metal1_pair(0.25)), capsys)
    assert figure(out, "wide_space_margin_um") == pytest.approx(0.03, abs=1e-6)


def test_metal1_space_beside_wide_line_missed(tmp_path, capsys):
    code, out = run(write_gds(tmp_path / "g.gds", metal1_pair(0.20)), capsys)
    assert figure(out, "wide_space_margin_um") == pytest.approx(-0.02, abs=1e-6)


def test_line_of_exactly_the_width_is_not_wide(tmp_path, capsys):
    code, out = run(write_gds(tmp_path / "h.gds", metal1_pair(0.20, wide=0.3)), capsys)
    assert "wide_space_margin_um" not in out


def test_short_run_is_not_judged(tmp_path, capsys):
    shapes = [(8, 0, 0, 0, 0.5, 5), (8, 0, 0.7, 0, 0.86, 0.9)]
    code, out = run(write_gds(tmp_path / "i.gds", shapes), capsys)
    assert "wide_space_margin_um" not in out


def test_narrow_ring_is_wide_only_where_a_strap_joins_it(tmp_path, capsys):
    ring = (8, 0, 0, 0, 11, 0.16)
    strap = (8, 0, 5, -2, 5.6, 0.16)
    beside_ring = (8, 0, 1, 0.345, 10, 0.555)
    code, out = run(write_gds(tmp_path / "r.gds", [ring, strap, beside_ring]), capsys)
    assert "wide_space_margin_um" not in out
    beside_strap = (8, 0, 5.8, -1.9, 5.96, -0.2)
    code, out = run(write_gds(tmp_path / "s.gds", [ring, strap, beside_strap]), capsys)
    assert figure(out, "wide_space_margin_um") == pytest.approx(-0.02, abs=1e-6)


def test_metal2_rule_is_wider_than_metal1(tmp_path, capsys):
    shapes = [(10, 0, 0, 0, 0.5, 5), (10, 0, 0.73, 0, 0.93, 5)]
    code, out = run(write_gds(tmp_path / "j.gds", shapes), capsys)
    assert figure(out, "wide_space_margin_um") == pytest.approx(-0.01, abs=1e-6)


def test_very_wide_line_needs_0_6_um(tmp_path, capsys):
    shapes = [(30, 0, 0, 0, 11, 11), (30, 0, 11.5, 0, 11.7, 11)]
    code, out = run(write_gds(tmp_path / "k.gds", shapes), capsys)
    assert figure(out, "wide_space_margin_um") == pytest.approx(-0.1, abs=1e-6)


def test_top_metal2_needs_5_um(tmp_path, capsys):
    shapes = [(134, 0, 0, 0, 6, 60), (134, 0, 10.9, 0, 12.9, 60)]
    code, out = run(write_gds(tmp_path / "l.gds", shapes), capsys)
    assert figure(out, "wide_space_margin_um") == pytest.approx(-0.1, abs=1e-6)


def test_worst_margin_in_both_orders():
    values = [(0.3, "a"), (-0.2, "b"), None]
    assert rule_margins.worst_margin(values) == (-0.2, "b")
    assert rule_margins.worst_margin(values[::-1]) == (-0.2, "b")
    assert rule_margins.worst_margin([None]) is None


# inputs that must fail

def test_missing_gds_fails(tmp_path, capsys):
    assert rule_margins.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream file" * 10)
    assert rule_margins.main([str(path)]) == 1
