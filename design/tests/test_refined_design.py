# ---------------------------------------------------------------------------
# test_refined_design.py  attempt 1: refined poles, ripple, design check
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

import pytest

import elements
import kit


def test_refined_ripple_within_budget_at_every_corner(attempt1):
    for corner in kit.CORNERS:
        ripple = elements.figures(attempt1, corner).ripple_db
        assert ripple <= elements.RIPPLE_BUDGET_DB, f"{corner.name}: {ripple:.2f} dB"


def test_refinement_keeps_zeros_and_equal_split(attempt1):
    start = elements.first_cut()
    assert [pair.zero for pair in attempt1.pairs] == [pair.zero for pair in start.pairs]
    assert [pair.name for pair in attempt1.pairs] == list(elements.ORDER)
    for pair in attempt1.pairs:
        values = pair.values()
        assert values["r2"] * values["c2"] == pytest.approx(pair.pole_tau, rel=1e-12)
        assert values["r2"] / values["r1"] == pytest.approx(math.sqrt(pair.zero / pair.pole), rel=1e-12)
        assert values["r2"] / elements.R0 == pytest.approx(values["c2"] / elements.C0, rel=1e-12)


def test_refinement_beats_the_first_cut(attempt1):
    assert elements.worst_ripple(attempt1) < elements.worst_ripple(elements.first_cut()) - 0.5


def test_worst_ripple_is_the_largest_in_either_order(attempt1):
    ripples = [elements.figures(attempt1, corner).ripple_db for corner in kit.CORNERS]
    assert len(set(round(value, 6) for value in ripples)) > 1
    assert elements.worst_ripple(attempt1, kit.CORNERS) == max(ripples)
    assert elements.worst_ripple(attempt1, kit.CORNERS[::-1]) == max(ripples)


def test_corner_figures_follow_the_rc_factor(attempt1):
    # the zeros move with RC, so 2 MHz rejection is highest at typical
    results = {corner.name: elements.figures(attempt1, corner) for corner in kit.CORNERS}
    assert results["tt_27C_1v20"].rejection_probe_db > 44
    for name in ("ss_m20C_1v08", "ss_m20C_1v08_lowrc", "ff_85C_1v32"):
        assert 24 < results[name].rejection_probe_db < 30
    for result in results.values():
        assert 16.5 < result.least_rejection_db < 17.5
        assert -4.0 < result.gain_probe_db < 0.0


def test_check_passes(attempt1):
    assert elements.check(attempt1) == []


@pytest.mark.parametrize("stage", [0, 2])
def test_check_fails_with_a_pole_and_zero_swapped(attempt1, stage):
    pairs = list(attempt1.pairs)
    pairs[stage] = replace(pairs[stage], zero=pairs[stage].pole, pole=pairs[stage].zero)
    failures = elements.check(elements.Design(tuple(pairs)))
    assert any("image rejection" in failure for failure in failures)


def test_check_fails_on_a_drawn_slip(attempt1):
    drawn = attempt1.drawn()
    drawn[1] = replace(drawn[1], w_um=drawn[1].w_um * 1.1, l_um=drawn[1].l_um * 1.1)
    assert any("drawn" in failure for failure in elements.check(attempt1, drawn))


def _swap_first(design):
    pairs = list(design.pairs)
    pairs[0] = replace(pairs[0], zero=pairs[0].pole, pole=pairs[0].zero)
    return elements.Design(tuple(pairs))


def test_main_fails_on_attempt_1(attempt1, monkeypatch, capsys):
    monkeypatch.setattr(elements, "compare_orders", lambda: [])
    monkeypatch.setattr(elements, "refine", lambda design: attempt1)
    assert elements.main() == 0
    assert "checks passed" in capsys.readouterr().out

    monkeypatch.setattr(elements, "refine", lambda design: _swap_first(attempt1))
    assert elements.main() == 1
    assert "FAIL attempt 1:" in capsys.readouterr().out
