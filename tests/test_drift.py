import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import drift  # noqa: E402

HEADER = """* tt
.lib models.lib mos_tt
.temp 27
.param vdd=1.08
.param vref=0.4
"""


def test_drift_is_the_span_over_the_trimmed_charge():
    assert drift.drift_pct(1.2, [1.17, 1.26]) == pytest.approx(7.5)
    assert drift.drift_pct(1.2, [1.26, 1.17]) == pytest.approx(7.5)
    assert drift.drift_pct(1.0, [1.02, 1.01]) == pytest.approx(2.0)
    assert drift.drift_pct(1.0, [0.98, 0.99]) == pytest.approx(2.0)


def test_drift_refuses_missing_or_negative_charge():
    with pytest.raises(ValueError):
        drift.drift_pct(0.0, [1.0, 1.0])
    with pytest.raises(ValueError):
        drift.drift_pct(1.0, [-1.0, 1.0])


def test_conditions_replace_temperature_and_supply_only():
    text = drift.set_conditions(HEADER, 70, 1.2)
    assert ".temp 70" in text and ".temp 27" not in text
    assert ".param vdd=1.2" in text and "1.08" not in text
    assert ".param vref=0.4" in text and ".lib models.lib mos_tt" in text


def test_conditions_need_their_lines():
    with pytest.raises(ValueError):
        drift.set_conditions(HEADER.replace(".temp 27\n", ""), 0, 1.2)


def test_load_code_is_replaced_once():
    body = "x\n.param loadcode = 8\ny\n"
    assert drift.set_load_code(body, 11) == "x\n.param loadcode = 11\ny\n"
    with pytest.raises(ValueError):
        drift.set_load_code("x\n", 11)
    with pytest.raises(ValueError):
        drift.set_load_code(body, 16)


def test_held_deck_carries_the_load_code_and_never_searches():
    body = (ROOT / "benches/held.sp").read_text()
    assert ".param loadcode = 5" in drift.set_load_code(body, 5)
    assert "xload trim_load pin level={vdd}" in body


def test_figures_read_named_values():
    log = "trim_code = 7\nnoise\nqspike_pc = 1.1937\n  qspike_untrimmed_pc = 1.2e+00\n"
    found = drift.figures(log, ["trim_code", "qspike_pc", "qspike_untrimmed_pc"])
    assert found == {"trim_code": 7.0, "qspike_pc": 1.1937, "qspike_untrimmed_pc": 1.2}


def test_figures_fail_when_missing_or_garbled():
    with pytest.raises(ValueError):
        drift.figures("trim_code = 7\n", ["trim_code", "qspike_pc"])
    with pytest.raises(ValueError):
        drift.figures("qspike_pc = \n", ["qspike_pc"])
    with pytest.raises(ValueError):
        drift.figures("qspike_pc = 1.2x\n", ["qspike_pc"])


def test_fixture_is_inlined_with_the_root_resolved():
    body = "a\n.include benches/neuron_bench.inc\nb\n"
    deck = drift.inline_fixture(body, 'sim_args=["$ROOT/x.vvp"]', Path("/proj"))
    assert deck == 'a\nsim_args=["/proj/x.vvp"]\nb\n'
    with pytest.raises(ValueError):
        drift.inline_fixture("a\n", "", Path("/proj"))
