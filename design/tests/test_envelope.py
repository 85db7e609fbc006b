# ---------------------------------------------------------------------------
# test_envelope.py  attempt 2: zeros searched over the RC envelope
# ---------------------------------------------------------------------------

import math
from dataclasses import replace

import pytest

import elements
import envelope
import kit
import placement

TYPICAL = envelope.scaled(1.0)


def _drawn_zeros(design, condition):
    zeros = []
    for number in range(1, len(design.pairs) + 1):
        items = {item.element: item for item in design.drawn() if item.stage == number}
        product = items["r1"].value(condition.passives) * items["c1"].value(condition.passives)
        zeros.append(1 / (2 * math.pi * product))
    return zeros


# ---------------------------------------------------------------------------
# Least rejection
# ---------------------------------------------------------------------------

def test_dip_between_two_zeros_found_off_the_grid():
    # zeros a and 4a dip to ((r + 1)/(r - 1))**2 = 9 (19.08 dB) at 2a, r = 2;
    # on the six-point grid the lowest point is 0.2 dB higher
    design = elements.Design((elements.Pair("low", 1e6, 1e6), elements.Pair("high", 4e6, 4e6)))
    low, high = _drawn_zeros(design, TYPICAL)
    ratio = math.sqrt(high / low)
    least, where = envelope.least_rejection(design, TYPICAL, band=(1.2e6, 3.3e6), points=6)
    assert least == pytest.approx(20 * math.log10(((ratio + 1) / (ratio - 1)) ** 2), abs=1e-4)
    assert least == pytest.approx(19.08, abs=0.01)
    assert where == pytest.approx(math.sqrt(low * high), rel=1e-3)


def test_band_edge_of_one_zero():
    # one zero at 1 MHz over 0.3 to 13 MHz holds least at 13 MHz, 14/12
    design = elements.Design((elements.Pair("middle", 1e6, 1e6),))
    zero, = _drawn_zeros(design, TYPICAL)
    least, where = envelope.least_rejection(design, TYPICAL)
    assert where == pytest.approx(13e6)
    assert least == pytest.approx(20 * math.log10((1 + 13e6 / zero) / (13e6 / zero - 1)), abs=1e-6)
    assert least == pytest.approx(1.34, abs=0.01)


def test_rejection_does_not_depend_on_the_devices(refined):
    results = [envelope.least_rejection(refined, envelope.scaled(1.1, corner))[0] for corner in kit.CORNERS]
    assert results == pytest.approx([results[0]] * len(results), abs=1e-6)


def test_worst_condition_in_either_order():
    design = elements.first_cut()
    wide, narrow = envelope.scaled(0.6), envelope.scaled(1.0)
    assert envelope.least_rejection(design, wide)[0] < envelope.least_rejection(design, narrow)[0] - 3
    for conditions in ([wide, narrow], [narrow, wide]):
        worst = envelope.worst_rejection(design, conditions)
        assert worst.condition == wide.name
        assert worst.rejection_db == envelope.least_rejection(design, wide)[0]


def test_scaled_passives_hold_the_rc_factor():
    for rc in (0.804, 1.0, 1.224):
        assert envelope.scaled(rc).rc == pytest.approx(rc, rel=1e-12)
    assert envelope.CROSSING.rc == pytest.approx(kit.rc_span()[1], rel=1e-12)
    assert envelope.from_corner(kit.CORNERS[1]).rc == pytest.approx(kit.CORNERS[1].rc, rel=1e-12)


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

def test_envelope_band_is_the_rated_band_over_rc():
    assert envelope.ENVELOPE_BAND == pytest.approx((0.2412e6, 15.912e6), rel=1e-9)


def test_search_reaches_the_minimax_of_the_envelope(refined, attempt1):
    bound = placement.best_rejection_db(envelope.ENVELOPE_BAND[1] / envelope.ENVELOPE_BAND[0], 3)
    assert bound == pytest.approx(17.043, abs=1e-3)
    conditions = envelope.judging_conditions()
    product = envelope.worst_rejection(refined, conditions)
    previous = envelope.worst_rejection(attempt1, conditions)
    assert bound - 0.01 < product.rejection_db <= bound + 1e-3
    assert previous.rejection_db == pytest.approx(16.996, abs=2e-3)
    assert product.rejection_db > previous.rejection_db + 0.03


def test_poles_refined_for_ripple(refined):
    assert [pair.name for pair in refined.pairs] == list(elements.ORDER)
    for corner in (*kit.CORNERS, envelope.CROSSING):
        assert elements.figures(refined, corner).ripple_db <= elements.RIPPLE_BUDGET_DB
    assert elements.worst_ripple(refined) < elements.worst_ripple(envelope.start()) - 0.5


def test_check_passes(refined):
    assert envelope.check(refined) == []


def test_check_fails_when_a_zero_slips(refined):
    pairs = list(refined.pairs)
    pairs[1] = replace(pairs[1], zero=pairs[1].zero * 1.05)
    failures = envelope.check(elements.Design(tuple(pairs)))
    assert any("least rejection" in failure for failure in failures)


@pytest.mark.parametrize("stage", [0, 2])
def test_check_fails_with_a_pole_and_zero_swapped(refined, stage):
    pairs = list(refined.pairs)
    pairs[stage] = replace(pairs[stage], zero=pairs[stage].pole, pole=pairs[stage].zero)
    assert any("image rejection" in failure for failure in envelope.check(elements.Design(tuple(pairs))))


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rc", [0.0, -1.0, math.nan, math.inf, "1.0", None])
def test_bad_rc_factor_fails(rc):
    with pytest.raises(ValueError):
        envelope.scaled(rc)


def test_no_conditions_fail():
    with pytest.raises(ValueError):
        envelope.worst_rejection(elements.first_cut(), [])


@pytest.mark.parametrize("band, points", [((13e6, 0.3e6), 241), ((0.0, 13e6), 241), ((0.3e6, 13e6), 2)])
def test_bad_band_fails(band, points):
    with pytest.raises(ValueError):
        envelope.least_rejection(elements.first_cut(), TYPICAL, band=band, points=points)
