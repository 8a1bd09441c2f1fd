# ----------------------------------------------------------------------------
# test_metastability_report.py  Tau report and second sources on made-up results
# ----------------------------------------------------------------------------

import dataclasses
import math

import pytest
from PIL import Image

from conftest import FLOP, LATCH
from made_up_tails import PS, Fake, Made, balances, lag_table, made_result, tail_of
from taucompare.characterize import metastability
from taucompare.characterize.metastability import SIDES, MetastabilityError, data_edges, direct_window, simulate
from taucompare.report import metastability as report
from taucompare.spice.deck import INSTANCE, node

FIT        = (1e-17, 1e-16, 1e-15, 1e-14)
NEAR       = 1e-17            # the fit offset nearest balance, where the lag is held
CHECKED    = 3.16e-17         # the check offset nearest balance, where the lag is checked
GROWTH     = {True: 64 * PS, False: 58 * PS}    # growth time constant of the loop pair after each data edge
PROVENANCE = ("config/sg13g2_tt.toml with made-up results",)
COMMIT     = "0123abc"


# ---- Made-up sides ---------------------------------------------------------

def lags(*values_ps):
    """A lag table at the fit offsets."""
    return lag_table(*zip(FIT, values_ps))


# Every lag falls toward balance. At the check's settling time of about
# 640 ps the rise new side's window lies between the two nearest fit offsets
# and the others below the nearest. The lags at the lag check's offset
# differ by 27 to 35 ps between the edges, several times the band.
TRUE = {(True,  "new"): Made(61 * PS, -1759 * PS, lags(26, 38, 49, 58)),
        (True,  "old"): Made(57 * PS, -1656 * PS, lags(44, 57, 66, 73), leaving=("Q_N", "Q")),
        (False, "new"): Made(52 * PS, -1504 * PS, lags(61, 72, 81, 88)),
        (False, "old"): Made(66 * PS, -1994 * PS, lags(17, 30, 42, 53))}


def changed(lines=TRUE, **sides):
    """The lines with some sides replaced, named as rise_new, fall_old and so on."""
    found = dict(lines)
    for name, made in sides.items():
        edge, side = name.split("_")
        found[(edge == "rise", side)] = made
    return found


def hand_window(made, settling):
    """d_s(t) by hand, with the lag held below the nearest fit offset and straight in ln d up to the next."""
    (near, held), (far, next_lag) = made.lags[:2]
    found = math.exp((made.a + held - settling) / made.tau)
    if found <= near:
        return found
    slope = (next_lag - held) / math.log(far / near)
    found = math.exp((made.a + held - slope * math.log(near) - settling) / (made.tau - slope))
    assert near < found <= far
    return found


def hand_settling(lines, target):
    """The settling time at which the mean of the two edges' windows is `target`, by plain halving
    between 560 and 720 ps, where every side's window lies within ten times the nearest fit offset."""
    low, high = 560 * PS, 720 * PS
    for _ in range(200):
        middle = (low + high) / 2
        window = sum(hand_window(made, middle) for made in lines.values()) / 2
        low, high = (middle, high) if window > target else (low, middle)
    return (low + high) / 2


def hand_lag(made, distance):
    """The lag at a distance between the two nearest fit offsets, by hand."""
    (near, held), (far, next_lag) = made.lags[:2]
    return held + (next_lag - held) * math.log(distance / near) / math.log(far / near)


def of_kind(checks, kind):
    return [check for check in checks if check.kind == kind]


def named(checks, name):
    found, = [check for check in checks if check.name.startswith(name)]
    return found


def sourced(cell, study, header, lines):
    """(Result, fake, second sources) of one cell whose tails and fake both lie on `lines`."""
    result = made_result(cell, study, lines)
    fake = Fake([(cell, lines)], header, GROWTH)
    return result, fake, report.second_source_checks({cell.name: result}, study, header, fake)


def checks_of(cell, study, header, fitted, true=TRUE, **fake):
    """The second sources of one cell whose tails lie on `fitted`, against a fake on `true`."""
    result = made_result(cell, study, fitted)
    simulator = Fake([(cell, true)], header, fake.pop("growth", GROWTH), **fake)
    return report.second_source_checks({cell.name: result}, study, header, simulator)


# ---- Fake simulator --------------------------------------------------------

# The flip-flop's rise old side leaves with Q_N first, so its t_q is Q's
def test_fake_tails_read_back_as_the_made_up_ones(study, header, cells):
    cell = cells[FLOP]
    lines = changed(rise_new=TRUE[(True, "new")]._replace(reach=5e-15),
                    fall_old=TRUE[(False, "old")]._replace(leaving=()))
    fake = Fake([(cell, lines)], header, GROWTH)
    settings = study.metastability
    found = metastability.tails(balances(cell), settings.fit_offsets + settings.check_offsets, study, header, fake)
    for (edge, side), tail in found.items():
        made = tail_of(edge, side, lines[(edge.rising, side)], study, balances(cell)[edge].end_distance)
        assert tail.distances == made.distances and tail.left == made.left and tail.end.left == made.end.left
        assert tail.resolutions == pytest.approx(made.resolutions, rel=0, abs=1e-17)
        assert [t is None for t in tail.settled] == [t is None for t in made.settled]
        assert [t for t in tail.settled if t] == pytest.approx([t for t in made.settled if t], rel=0, abs=1e-17)
    rise, fall = data_edges(cell)
    assert found[(rise, "new")].left == (True,) * 6 + (False,)
    assert not any(found[(fall, "old")].left) and not found[(fall, "old")].end.left


# ---- Window, MTBF and lag by hand ------------------------------------------

@pytest.fixture(scope="module")
def flop_sources(study, header, cells):
    return sourced(cells[FLOP], study, header, TRUE)


def test_checks_of_one_cell_in_order(cells, flop_sources):
    _, _, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    sides = [f"{edge.name} {side} side" for edge in (rise, fall) for side in SIDES]
    assert [check.kind for check in found] == 4 * ["window"] + ["mtbf"] + 4 * ["lag"] + 4 * ["growth"]
    assert [check.name for check in found[5:9]] == [f"{side} settling at 3.16e-17 s" for side in sides]
    assert [check.name for check in found[9:]] == sides
    assert report.all_passed(found)


def test_check_settling_puts_the_window_at_its_target(study, flop_sources):
    result, _, found = flop_sources
    settling = hand_settling(TRUE, study.metastability.check_window_s)
    assert [check.settling for check in found[:5]] == pytest.approx([settling] * 5, rel=0, abs=1e-18)
    assert settling == pytest.approx(640.01 * PS, rel=0, abs=0.01 * PS)
    assert metastability.failure_window(result.sides, settling) == pytest.approx(1.5e-17, rel=1e-6, abs=0)


def test_direct_window_of_each_side_by_hand(cells, flop_sources):
    _, _, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    windows = of_kind(found, "window")
    settling = windows[0].settling
    hand = [hand_window(TRUE[(edge.rising, side)], settling) for edge in (rise, fall) for side in SIDES]
    for check, expected in zip(windows, hand):
        assert check.name.endswith(f"failure window at {settling / PS:.2f} ps")
        assert check.fitted == pytest.approx(expected, rel=1e-6, abs=0)
        assert abs(math.log(check.measured / expected)) <= metastability.WINDOW_RESOLUTION / 2
        assert check.bound == report.WINDOW_SHARE and check.passed

    # The rise new side lies where the lag runs between fit offsets, the others where it is held
    assert [NEAR < value < 10 * NEAR for value in hand] == [True, False, False, False]


def test_mtbf_by_hand_from_the_direct_windows(study, flop_sources):
    result, _, found = flop_sources
    windows = of_kind(found, "window")
    mtbf, = of_kind(found, "mtbf")
    settling = windows[0].settling
    rates = study.mtbf.clock_hz * study.mtbf.data_hz
    assert mtbf.name == f"{FLOP} MTBF at {settling / PS:.2f} ps"
    assert mtbf.measured == pytest.approx(2 / (rates * sum(check.measured for check in windows)), rel=1e-12, abs=0)
    assert mtbf.fitted == pytest.approx(1 / (rates * 1.5e-17), rel=1e-6, abs=0)
    assert mtbf.fitted == pytest.approx(result.mtbf(study.mtbf, settling), rel=1e-12, abs=0)
    hand = sum(hand_window(made, settling) for made in TRUE.values())
    assert mtbf.measured == pytest.approx(2 / (rates * hand), rel=6e-3, abs=0)
    assert mtbf.bound == report.MTBF_SHARE and mtbf.passed


def test_lag_check_by_hand(study, cells, flop_sources):
    _, _, found = flop_sources
    assert report.lag_offset(study) == CHECKED
    rise, fall = data_edges(cells[FLOP])
    for check, (edge, side) in zip(of_kind(found, "lag"), [(edge, side) for edge in (rise, fall) for side in SIDES]):
        made = TRUE[(edge.rising, side)]
        expected = made.a - made.tau * math.log(CHECKED) + hand_lag(made, CHECKED)
        bound = 2 * PS + made.tau / 10
        assert check.fitted == pytest.approx(expected, rel=1e-9, abs=0)
        assert check.measured == pytest.approx(expected, rel=1e-9, abs=0)
        assert check.bound == pytest.approx(bound, rel=1e-12, abs=0)
        assert check.band == pytest.approx((expected - bound, expected + bound), rel=1e-9, abs=0)
        assert check.passed
    assert [check.fitted / PS for check in of_kind(found, "lag")] == pytest.approx(
        [590.59, 560.12, 538.15, 537.06], abs=0.01)


def test_growth_of_every_side_by_hand(study, header, cells, flop_sources):
    result, fake, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    grown = of_kind(found, "growth")
    assert [check.fitted for check in grown] == pytest.approx([61 * PS, 57 * PS, 52 * PS, 66 * PS], rel=1e-9, abs=0)
    for check, expected in zip(grown, (64 * PS, 64 * PS, 58 * PS, 58 * PS)):
        assert check.measured == pytest.approx(expected, rel=1e-4, abs=0)
        assert check.error == pytest.approx(check.fitted / expected - 1, rel=1e-3, abs=0)
        assert check.bound == report.GROWTH_SHARE and check.passed

    # Each growth run lies on the new side at the fit offset nearest the balance point, across the loop pair
    first, second = (f"v({INSTANCE}.{node(net)})" for net in cells[FLOP].loop)
    for edge in (rise, fall):
        expected, _ = metastability.stimulus(edge, result.balances[edge].at("new", NEAR), study, header)
        point = fake.growth_points[edge.name]
        assert point.stimulus == expected
        assert point.values["distance"] == NEAR
        assert f"let growth_volts = {first} - {second}" in point.measures


def test_render_of_the_checks_of_one_cell(cells, flop_sources):
    _, _, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    lines = report.render_checks(found)
    window, mtbf, lag = found[0], found[4], found[5]
    assert len(lines) == len(found) == 13
    assert lines[0] == (f"{window.name}: fitted {window.fitted:.4g} s, direct {window.measured:.4g} s, "
                        f"{100 * window.error:+.2f}%, bound 30%, pass")
    assert lines[4] == (f"{mtbf.name}: fitted {mtbf.fitted:.4g} s, by hand from the direct windows "
                        f"{mtbf.measured:.4g} s, {100 * mtbf.error:+.2f}%, bound 30%, pass")
    assert lines[5] == (f"{rise.name} new side settling at 3.16e-17 s: t_r + L 590.59 ps, direct t_q 590.59 ps, "
                        f"band {(lag.band[0]) / PS:.2f} to {lag.band[1] / PS:.2f} ps, pass")
    assert lines[-1] == f"{fall.name} old side: tau 66.00 ps, loop growth 58.00 ps, +13.79%, bound 20%, pass"


# ---- Sides that stop leaving their band ------------------------------------

# Q_N of the flip-flop runts past its band on the fall keeping side out to
# 5e-17 s, which of the fit offsets is 1e-17 s alone. The latch's runt on
# its rise keeping side stops leaving the band at 5e-15 s, short of 1e-14 s.
KEEPING = Made(66 * PS, -1994 * PS, lag_table((NEAR, 23)), leaving=("Q_N",), reach=5e-17)
RUNT    = Made(57 * PS, -1656 * PS, lags(44, 57, 66), reach=5e-15)
T1      = {FLOP: (changed(fall_old=KEEPING), (False, "old"), 1e-16, (NEAR,)),
           LATCH: (changed(rise_old=RUNT), (True, "old"), 1e-14, (1e-17, 1e-16, 1e-15))}


@pytest.fixture(scope="module")
def runts(study, header, cells):
    made_up = [(cells[name], lines) for name, (lines, _, _, _) in T1.items()]
    results = {cell.name: made_result(cell, study, lines) for cell, lines in made_up}
    fake = Fake(made_up, header, GROWTH)
    return results, fake, report.second_source_checks(results, study, header, fake)


def t1_side(results, name):
    lines, (rising, side), _, _ = T1[name]
    found, = [each for each in results[name].sides if (each.edge.rising, each.side) == (rising, side)]
    return found, lines[(rising, side)]


@pytest.mark.parametrize("name", T1)
def test_lag_points_only_where_an_output_left(runts, name):
    results, _, _ = runts
    side, made = t1_side(results, name)
    _, _, cap, points = T1[name]
    assert [distance for distance, _ in side.lag.points] == list(points)
    assert [lag for _, lag in side.lag.points] == pytest.approx([made.lag(d) for d in points], rel=1e-9, abs=0)
    assert side.lag.cap == cap and not side.quiet and not side.lag.only_at_end


# At a settling time where the line would give ten times the cap, the model
# stops at the cap and the direct window at the last offset that leaves.
@pytest.mark.parametrize("name", T1)
def test_window_is_capped_and_no_direct_point_beyond_the_cap_is_late(study, header, runts, name):
    results, fake, _ = runts
    side, made = t1_side(results, name)
    _, _, cap, _ = T1[name]
    settling = side.settling(10 * cap)
    held = made.lag(cap)
    assert math.exp((made.a + held - settling) / made.tau) == pytest.approx(10 * cap, rel=1e-9, abs=0)
    assert side.window(settling) == cap

    found = direct_window(results[name], settling, study, header, fake)[(side.edge, side.side)]
    assert abs(math.log(found.distance / made.reach)) <= metastability.WINDOW_RESOLUTION / 2
    balance = results[name].balances[side.edge]
    beyond = [(side.edge, side.side, balance.at(side.side, distance)) for distance in (1.5 * cap, 10 * cap)]
    for sample in simulate(beyond, study, header, fake):
        assert not sample.left and sample.settled is None and not sample.late(0.0)


def test_sides_that_stop_leaving_pass_every_check(runts):
    _, _, found = runts
    assert [check.cell for check in found] == [FLOP] * 13 + [LATCH] * 13
    assert report.all_passed(found), report.render_checks(found)


# ---- Quiet sides -----------------------------------------------------------

QUIET = TRUE[(False, "old")]._replace(leaving=())


@pytest.fixture(scope="module")
def quiet_sources(study, header, cells):
    """The flip-flop with every output in its band on the keeping side of its fall edge."""
    return sourced(cells[FLOP], study, header, changed(fall_old=QUIET))


def test_quiet_side_adds_no_window(study, cells, quiet_sources):
    result, _, found = quiet_sources
    fall = data_edges(cells[FLOP])[1]
    quiet, = [side for side in result.sides if side.quiet]
    assert (quiet.edge, quiet.side) == (fall, "old")
    settling = found[0].settling
    assert quiet.window(0.0) == quiet.window(settling) == 0.0

    # At t = 0 the new side's window lies far beyond 1e-14 s, where its lag is held at 88 ps
    assert result.edge_t0(fall) == pytest.approx(math.exp((TRUE[(False, "new")].a + 88 * PS) / (52 * PS)),
                                                 rel=1e-9, abs=0)
    hand = sum(hand_window(made, settling) for key, made in TRUE.items() if key != (False, "old")) / 2
    assert hand == pytest.approx(study.metastability.check_window_s, rel=1e-6, abs=0)


def test_quiet_side_runs_no_bisection(cells, quiet_sources):
    result, fake, found = quiet_sources
    fall = data_edges(cells[FLOP])[1]
    assert fake.points(fall.name, "old") == [result.balances[fall].end_distance]
    assert len(fake.points(fall.name, "new")) > 5

    check = named(found, f"{fall.name} old side failure window")
    assert check.quiet and check.fitted == 0.0 and check.measured == 0.0 and check.passed
    assert report.render_checks([check]) == [f"{check.name}: quiet in the model, direct quiet, pass"]
    assert [check.name for check in of_kind(found, "lag")] == [
        f"{edge.name} {side} side settling at 3.16e-17 s" for edge, side in
        [(data_edges(cells[FLOP])[0], "new"), (data_edges(cells[FLOP])[0], "old"), (fall, "new")]]
    assert report.all_passed(found)


# A keeping side quiet in the model whose direct end point leaves its band
# must miss, whether the output settles late there or early. The early one
# runts out and is back in its band 150 ps after the reference, so its
# direct window is zero although the end point is not quiet.
@pytest.mark.parametrize("settles", ["late", "early"])
def test_quiet_side_misses_where_the_direct_end_point_leaves(study, header, cells, settles):
    cell = cells[FLOP]
    fall = data_edges(cell)[1]
    end = balances(cell)[fall].end_distance
    early = 150 * PS - QUIET.resolution(end)
    leaving = {"late":  QUIET._replace(leaving=("Q_N",), reach=1e-18),
               "early": QUIET._replace(lags=((end, early),), leaving=("Q_N",), reach=1e-18)}[settles]
    found = checks_of(cell, study, header, changed(fall_old=QUIET), changed(fall_old=leaving))
    check = named(found, f"{fall.name} old side failure window")
    assert check.quiet and (check.measured > 0.0) == (settles == "late")
    assert not check.passed, report.render_checks([check])


# ---- Side that leaves only at the balance end point ------------------------

ONLY_AT_END = Made(59 * PS, -1920 * PS, lag_table((1e-19, 47)), reach=1e-18)


@pytest.fixture(scope="module")
def end_sources(study, header, cells):
    result, _, found = sourced(cells[FLOP], study, header, changed(rise_old=ONLY_AT_END))
    return result, found


def test_side_leaving_only_at_the_end_counts_with_the_lag_there(study, cells, end_sources):
    result, found = end_sources
    rise = data_edges(cells[FLOP])[0]
    side, = [each for each in result.sides if (each.edge, each.side) == (rise, "old")]
    end = result.balances[rise].end_distance
    assert side.lag.only_at_end and not side.quiet
    assert side.lag.points == ((end, pytest.approx(47 * PS, rel=1e-9, abs=0)),)
    assert side.lag.end_lag == pytest.approx(47 * PS, rel=1e-9, abs=0) and side.lag.cap == NEAR

    # Held at 47 ps on the loop's line, and capped at the nearest fit offset
    check = named(found, f"{rise.name} old side failure window")
    settling = check.settling
    assert check.fitted == pytest.approx(math.exp((-1920 * PS + 47 * PS - settling) / (59 * PS)), rel=1e-9, abs=0)
    assert end < check.fitted < ONLY_AT_END.reach
    assert side.window(side.settling(10 * NEAR)) == NEAR
    assert abs(math.log(check.measured / check.fitted)) <= metastability.WINDOW_RESOLUTION / 2 and check.passed

    lines = report.render(report.rows({FLOP: result}, study))
    assert (f"Sides that leave their band only at the balance end point, counted with the lag there: "
            f"{FLOP} rise old (47.00 ps)") in lines


# The lag offset lies beyond the side's cap, where the model has no failure,
# so its lag check asks only that no output leaves its band there.
def test_side_leaving_only_at_the_end_passes_every_check(cells, end_sources):
    _, found = end_sources
    rise = data_edges(cells[FLOP])[0]
    check = named(found, f"{rise.name} old side settling")
    assert check.name == f"{rise.name} old side settling at 3.16e-17 s, beyond the cap of 1e-17 s"
    assert check.quiet and check.measured == 0.0 and check.passed
    assert report.render_checks([check]) == [f"{check.name}: no failure in the model, direct no output left its "
                                             "band, pass"]
    assert report.all_passed(found), [line for line in report.render_checks(found) if "pass" not in line]


def test_side_leaving_beyond_its_cap_in_the_direct_run_misses_its_lag_check(study, header, cells):
    rise = data_edges(cells[FLOP])[0]
    found = checks_of(cells[FLOP], study, header, changed(rise_old=ONLY_AT_END),
                      changed(rise_old=ONLY_AT_END._replace(reach=1e-16)))
    check = named(found, f"{rise.name} old side settling")
    assert check.quiet and not check.passed
    assert check.measured == pytest.approx(ONLY_AT_END.settled(CHECKED), rel=1e-9, abs=0)


# ---- Faults the checks catch -----------------------------------------------

# A lag point at 1e-17 s moves the lag at 3.16e-17 s by half its error
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, passes", [("tau ln 2", False), ("just past", False), ("just inside", True)])
def test_lag_point_off_fails_the_lag_check(study, header, cells, error, passes, sign):
    made = TRUE[(True, "new")]
    bound = 2 * PS + made.tau / 10
    share = 1 - math.log(CHECKED / NEAR) / math.log(10)
    off = {"tau ln 2": made.tau * math.log(2), "just past": (bound + 0.01 * PS) / share,
           "just inside": (bound - 0.01 * PS) / share}[error]
    (near, held), *rest = made.lags
    wrong = made._replace(lags=((near, held + sign * off), *rest))
    found = checks_of(cells[FLOP], study, header, changed(rise_new=wrong))
    rise = data_edges(cells[FLOP])[0]
    check = named(found, f"{rise.name} new side settling")
    assert check.fitted - check.measured == pytest.approx(sign * share * off, rel=1e-6, abs=0)
    assert check.passed == passes
    assert all(each.passed for each in of_kind(found, "lag") if each is not check)


def test_window_of_one_edge_doubled_fails_its_window_checks(study, header, cells):
    fitted = {(rising, side): made if rising else made._replace(a=made.a + made.tau * math.log(2))
              for (rising, side), made in TRUE.items()}
    found = checks_of(cells[FLOP], study, header, fitted)
    windows = of_kind(found, "window")
    assert [check.passed for check in windows] == [True, True, False, False]
    for check in windows[2:]:
        assert check.fitted / check.measured == pytest.approx(2, rel=0.01, abs=0)
        assert check.error > report.WINDOW_SHARE


def test_lags_of_the_two_edges_swapped_fail_the_lag_checks(study, header, cells):
    fitted = {(rising, side): made._replace(lags=TRUE[(not rising, side)].lags)
              for (rising, side), made in TRUE.items()}
    found = checks_of(cells[FLOP], study, header, fitted)
    for check, key in zip(of_kind(found, "lag"), TRUE):
        rising, side = key
        moved = hand_lag(TRUE[(not rising, side)], CHECKED) - hand_lag(TRUE[key], CHECKED)
        assert not check.reason and check.fitted - check.measured == pytest.approx(moved, rel=1e-6, abs=0)
        assert abs(moved) > 3 * check.bound and not check.passed


# A lag from the clock's crossing counts the loop's hang twice
def test_lag_from_the_clock_fails_the_lag_and_window_checks(study, header, cells):
    end = balances(cells[FLOP])[data_edges(cells[FLOP])[0]].end_distance
    fitted = {key: made._replace(lags=tuple((d, made.settled(d)) for d in (end, *FIT)))
              for key, made in TRUE.items()}
    found = checks_of(cells[FLOP], study, header, fitted)
    for check in of_kind(found, "lag"):
        assert not check.passed and check.fitted - check.measured > 400 * PS
    for check in of_kind(found, "window"):
        assert not check.passed and "even at the balance end point" in check.verdict
    assert not report.all_passed(found)


# Q_N of the rise new side stops leaving at 2e-17 s, short of the lag check
def test_side_that_does_not_leave_in_the_direct_run_misses_its_lag_check(study, header, cells):
    true = changed(rise_new=TRUE[(True, "new")]._replace(reach=2e-17))
    found = checks_of(cells[FLOP], study, header, TRUE, true)
    rise = data_edges(cells[FLOP])[0]
    check = named(found, f"{rise.name} new side settling")
    assert check.measured is None and not check.passed
    assert check.verdict == "miss, no output left its band in the direct run"


def test_slow_growth_fails_the_growth_checks_of_its_edge(study, header, cells):
    rise = data_edges(cells[FLOP])[0]
    found = checks_of(cells[FLOP], study, header, TRUE, growth={True: 80 * PS, False: 58 * PS})
    missed = [check for check in found if not check.passed]
    assert [check.name for check in missed] == [f"{rise.name} new side", f"{rise.name} old side"]
    assert [check.error for check in missed] == pytest.approx([61 / 80 - 1, 57 / 80 - 1], rel=1e-3, abs=0)
    assert sum(line.endswith(", miss") for line in report.render_checks(found)) == 2


# A start of 1e-30 keeps the differential small through the whole window
def test_no_growth_is_a_check_that_could_not_be_made(study, header, cells):
    found = checks_of(cells[FLOP], study, header, TRUE, start=1e-30)
    missed = [check for check in found if not check.passed]
    assert [(check.kind, check.name) for check in missed] == [("growth", f"{FLOP} loop growth")]
    assert "never left small signal" in missed[0].verdict


def test_a_line_error_leaves_every_check_unmade(study, header, cells):
    cell = cells[FLOP]
    rise = data_edges(cell)[0]
    result = made_result(cell, study, TRUE)
    result = dataclasses.replace(result, errors={(rise, "new"): f"{rise.name} new side: the fit misses a point"})
    found = report.second_source_checks({FLOP: result}, study, header, Fake([(cell, TRUE)], header, GROWTH))
    assert [check.kind for check in found] == ["window", "mtbf", "lag", "growth"]
    assert all(not check.passed and "the fit misses" in check.verdict for check in found)


def test_a_lag_error_leaves_the_window_and_lag_checks_unmade(study, header, cells):
    cell = cells[FLOP]
    fall = data_edges(cell)[1]
    result = dataclasses.replace(made_result(cell, study, TRUE),
                                 lag_errors={(fall, "old"): f"{fall.name} old side: the lag is not finite"})
    found = report.second_source_checks({FLOP: result}, study, header, Fake([(cell, TRUE)], header, GROWTH))
    assert [check.kind for check in found] == ["window", "mtbf", "lag"] + 4 * ["growth"]
    assert all(not check.passed and "the lag is not finite" in check.verdict for check in found[:3])
    assert report.all_passed(found[3:])


# ---- Checks of every cell --------------------------------------------------

# The latch has a loop pair and a Q of its own, so its growth run names other nets
def test_checks_of_every_cell(study, header, cells, flop_sources):
    _, _, found = flop_sources
    results = {FLOP: made_result(cells[FLOP], study, TRUE), LATCH: made_result(cells[LATCH], study, TRUE)}
    fake = Fake([(cells[FLOP], TRUE), (cells[LATCH], TRUE)], header, GROWTH)
    checks = report.second_source_checks(results, study, header, fake)
    kinds = 4 * ["window"] + ["mtbf"] + 4 * ["lag"] + 4 * ["growth"]
    assert [(check.cell, check.kind) for check in checks] == [(FLOP, kind) for kind in kinds] + \
                                                             [(LATCH, kind) for kind in kinds]
    assert checks[:13] == found
    assert report.all_passed(checks)
    assert sorted(fake.growth_points) == sorted(edge.name for name in (FLOP, LATCH)
                                                for edge in data_edges(cells[name]))
    first, second = (f"v({INSTANCE}.{node(net)})" for net in cells[LATCH].loop)
    for edge in data_edges(cells[LATCH]):
        assert f"let growth_volts = {first} - {second}" in fake.growth_points[edge.name].measures
    assert all(line.endswith(", pass") for line in report.render_checks(checks))


# ---- Results table ---------------------------------------------------------

# The rise new side comes first in the table, so one order gives the cell's
# tau and the other gives the first side's.
@pytest.mark.parametrize("rise_tau, fall_tau", [(61, 66), (66, 61)])
def test_render_gives_the_cell_tau(study, cells, rise_tau, fall_tau):
    lines = changed(rise_new=TRUE[(True, "new")]._replace(tau=rise_tau * PS),
                    fall_old=TRUE[(False, "old")]._replace(tau=fall_tau * PS))
    result = made_result(cells[FLOP], study, lines)
    cell_line, = [line for line in report.render(report.rows({FLOP: result}, study)) if line.startswith(f"{FLOP}:")]
    assert cell_line.startswith(f"{FLOP}: tau 66.00 ps, T0 {result.t0(study.mtbf):.4g} s, "
                                f"MTBF {result.mtbf(study.mtbf):.4g} s")


def test_render_gives_the_reason_of_a_cell_without_tail(study, cells):
    cell = cells[FLOP]
    rise = data_edges(cell)[0]
    reason = f"{rise.name} new side: the loop pair crossed half the supply after the reference at only 0 fit offsets"
    result = dataclasses.replace(made_result(cell, study, TRUE), errors={(rise, "new"): reason})
    lines = report.render(report.rows({FLOP: result}, study))
    assert lines[-1] == f"{FLOP}: no tau, no T0 or MTBF. {reason}"


# ---- Committed summary -----------------------------------------------------

# The flip-flop's rise old side stops leaving short of 1e-14 s and its fall
# old side is quiet. The latch's rise old side leaves only at the balance
# end point. Each lag drifts below the nearest fit offset, so the lag at the
# end point differs from the held one.
def drifting(made, end_ps, *values_ps):
    """A side whose lag is `end_ps` at 1e-19 s and `values_ps` at the fit offsets."""
    return made._replace(lags=lag_table((1e-19, end_ps), *zip(FIT, values_ps)))


MIXED = {FLOP:  changed(rise_new=drifting(TRUE[(True, "new")], 19, 26, 38, 49, 58),
                        rise_old=drifting(RUNT, 39, 44, 57, 66)._replace(leaving=("Q_N", "Q")),
                        fall_new=drifting(TRUE[(False, "new")], 55, 61, 72, 81, 88),
                        fall_old=QUIET),
         LATCH: changed(rise_new=drifting(TRUE[(True, "new")]._replace(tau=63 * PS), 21, 26, 38, 49, 58),
                        rise_old=ONLY_AT_END,
                        fall_new=drifting(TRUE[(False, "new")]._replace(tau=54 * PS), 58, 61, 72, 81, 88),
                        fall_old=drifting(TRUE[(False, "old")]._replace(tau=68 * PS), 12, 17, 30, 42, 53))}
BLANK = math.nan
LAGS  = {FLOP:  [(26, 38, 49, 58, 19), (44, 57, 66, BLANK, 39), (61, 72, 81, 88, 55), (BLANK,) * 5],
         LATCH: [(26, 38, 49, 58, 21), (BLANK, BLANK, BLANK, BLANK, 47), (61, 72, 81, 88, 58), (17, 30, 42, 53, 12)]}


@pytest.fixture(scope="module")
def mixed(study, cells):
    return {name: made_result(cells[name], study, MIXED[name]) for name in MIXED}


@pytest.fixture
def written(study, mixed, tmp_path):
    """A summary of the mixed flip-flop and latch."""
    path = tmp_path / "metastability.csv"
    path.write_text(report.summary(report.rows(mixed, study), PROVENANCE)[0])
    return path


def garbled(path, column, value, rows=(1,)):
    """Puts `value` into one field of some data rows of a written summary."""
    lines = path.read_text().splitlines()
    head = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    for row in rows:
        fields = lines[head + row].split(",")
        fields[lines[head].split(",").index(column)] = value
        lines[head + row] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def dropped(path, columns):
    """Takes some columns out of a written summary."""
    lines = path.read_text().splitlines()
    head = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    keep = [number for number, name in enumerate(lines[head].split(",")) if name not in columns]
    body = [",".join(line.split(",")[k] for k in keep) for line in lines[head:]]
    path.write_text("\n".join(lines[:head] + body) + "\n")


def test_summary_columns(study, written):
    head = next(line for line in written.read_text().splitlines() if not line.startswith("#"))
    assert tuple(head.split(",")) == report.summary_columns(study)
    assert head.split(",")[7:11] == ["lag_1e-17_ps", "lag_1e-16_ps", "lag_1e-15_ps", "lag_1e-14_ps"]


def test_written_summary_reads_back(study, written, mixed):
    frame = report.read_summary(written)
    assert list(frame["cell"]) == [FLOP] * 4 + [LATCH] * 4
    assert list(frame["quiet"]) == ["no", "no", "no", "yes", "no", "no", "no", "no"]
    assert list(frame["tau_ps"]) == pytest.approx([61, 57, 52, 66, 63, 59, 54, 68], rel=1e-6, abs=0)
    assert list(frame["cell_tau_ps"]) == pytest.approx([66] * 4 + [68] * 4, rel=1e-6, abs=0)
    columns = [column for _, column in report.lag_columns(frame)] + ["end_lag_ps"]
    expected = [figure for name in MIXED for row in LAGS[name] for figure in row]
    assert frame[columns].to_numpy().ravel().tolist() == pytest.approx(expected, rel=1e-5, abs=0, nan_ok=True)
    assert frame["end_s"].tolist() == pytest.approx([5e-20] * 8, rel=1e-5, abs=0)
    rows = frame[frame["cell"] == FLOP]
    assert rows["t0_s"].tolist() == pytest.approx([mixed[FLOP].t0(study.mtbf)] * 4, rel=1e-5, abs=0)


def test_render_lists_the_quiet_and_end_point_sides(study, mixed):
    lines = report.render(report.rows(mixed, study))
    assert f"Quiet sides, which add no window: {FLOP} fall old" in lines
    assert (f"Sides that leave their band only at the balance end point, counted with the lag there: "
            f"{LATCH} rise old (47.00 ps)") in lines
    runt, = [line for line in lines if line.split()[:3] == [FLOP, "rise", "old"]]
    assert runt.endswith("; 44.00 57.00 66.00; 39.00")


@pytest.mark.parametrize("row, column, value, message", [
    (4, "lag_1e-17_ps", "23",   "quiet with a lag"),
    (4, "end_lag_ps",   "23",   "quiet with a lag"),
    (1, "quiet",        "yes",  "quiet with a lag"),
    (4, "quiet",        "no",   "not quiet without a lag"),
    (6, "end_lag_ps",   "",     "not quiet without a lag"),
    (1, "quiet",        "maybe", "'maybe' of whether .* is quiet, not yes or no"),
    (1, "quiet",        "",     "of whether .* is quiet, not yes or no"),
    (2, "lag_1e-16_ps", "fast", "not a number"),
    (2, "lag_1e-16_ps", "inf",  "not a number"),
    (2, "lag_1e-16_ps", "nan",  "not a number"),
    (2, "end_lag_ps",   "fast", "not a number"),
    (2, "end_s",        "fast", "not a number"),
])
def test_read_summary_fails_on_a_garbled_quiet_or_lag(written, row, column, value, message):
    garbled(written, column, value, rows=(row,))
    with pytest.raises(MetastabilityError, match=message):
        report.read_summary(written)


# Without its column at 1e-17 s the summary loses the held lag that sets T0
@pytest.mark.parametrize("columns", [("lag_1e-17_ps",),
                                     ("lag_1e-17_ps", "lag_1e-16_ps", "lag_1e-15_ps", "lag_1e-14_ps")])
def test_read_summary_fails_on_a_missing_lag_column(study, written, columns):
    dropped(written, columns)
    with pytest.raises(MetastabilityError, match="no column"):
        report.read_summary(written, study.metastability.fit_offsets)


@pytest.mark.parametrize("column", ["quiet", "end_s", "end_lag_ps"])
def test_read_summary_fails_on_a_missing_column(written, column):
    dropped(written, (column,))
    with pytest.raises(MetastabilityError, match=f"no column {column}"):
        report.read_summary(written)


@pytest.mark.parametrize("kind, kept, blank", [
    ("growth", False, False),
    ("window", True,  True),
    ("mtbf",   True,  True),
    ("lag",    True,  True),
])
def test_summary_after_a_missed_check(study, mixed, tmp_path, kind, kept, blank):
    checks = [report.Agreement(FLOP, kind, "made-up miss", 0.1, 2e-12, 1e-12),
              report.Agreement(LATCH, kind, "made-up pass", 0.1, 1e-12, 1e-12)]
    text, left_out, blanked = report.summary(report.rows(mixed, study), PROVENANCE, checks)
    assert left_out == ([] if kept else [FLOP])
    assert blanked == ([FLOP] if blank else [])

    path = tmp_path / "metastability.csv"
    path.write_text(text)
    frame = report.read_summary(path)
    flop, latch = frame[frame["cell"] == FLOP], frame[frame["cell"] == LATCH]
    assert latch[list(report.T0_COLUMNS)].notna().to_numpy().all()
    assert len(flop) == (4 if kept else 0)
    if kept:
        assert list(flop["tau_ps"]) == pytest.approx([61, 57, 52, 66], rel=1e-6, abs=0)
        assert list(flop["cell_tau_ps"]) == pytest.approx([66] * 4, rel=1e-6, abs=0)
        assert flop[list(report.T0_COLUMNS)].isna().to_numpy().all()
        assert list(flop["quiet"]) == ["no", "no", "no", "yes"]


# The fall new side's Q_N ends outside its final band at 1e-16 s
def test_cell_whose_lag_gave_no_figure_keeps_its_tau(study, cells, mixed, tmp_path):
    cell = cells[FLOP]
    fall = data_edges(cell)[1]
    found = balances(cell)
    tails = {(edge, side): tail_of(edge, side, MIXED[FLOP][(edge.rising, side)], study, found[edge].end_distance)
             for edge in data_edges(cell) for side in SIDES}
    tail = tails[(fall, "new")]
    settled = tuple(math.inf if d == 1e-16 else t for d, t in zip(tail.distances, tail.settled))
    tails[(fall, "new")] = dataclasses.replace(tail, settled=settled)
    result = metastability.result(cell, found, tails, study)
    assert list(result.lag_errors) == [(fall, "new")] and "did not settle" in result.lag_errors[(fall, "new")]

    frame = report.rows({FLOP: result, LATCH: mixed[LATCH]}, study)
    text, left_out, blank = report.summary(frame, PROVENANCE)
    assert (left_out, blank) == ([], [FLOP])
    path = tmp_path / "metastability.csv"
    path.write_text(text)
    read = report.read_summary(path)
    flop = read[read["cell"] == FLOP]
    assert list(flop["cell_tau_ps"]) == pytest.approx([66] * 4, rel=1e-6, abs=0)
    assert flop[list(report.T0_COLUMNS)].isna().to_numpy().all()
    assert list(flop["quiet"].fillna("")) == ["no", "no", "", "yes"]


def test_summary_after_checks_that_passed(study, tmp_path, flop_sources):
    result, _, found = flop_sources
    text, left_out, blank = report.summary(report.rows({FLOP: result}, study), PROVENANCE, found)
    assert (left_out, blank) == ([], [])
    path = tmp_path / "metastability.csv"
    path.write_text(text)
    frame = report.read_summary(path)
    assert list(frame["t0_s"]) == pytest.approx([result.t0(study.mtbf)] * 4, rel=1e-5, abs=0)
    assert list(frame["mtbf_s"]) == pytest.approx([result.mtbf(study.mtbf)] * 4, rel=1e-5, abs=0)
    assert list(frame["edge_t0_s"]) == pytest.approx(
        [result.edge_t0(edge) for edge in data_edges(result.cell) for _ in SIDES], rel=1e-5, abs=0)


# ---- Verdicts --------------------------------------------------------------

MEASURED = 50 * PS
BOUNDS   = [("window", report.WINDOW_SHARE), ("mtbf", report.MTBF_SHARE), ("growth", report.GROWTH_SHARE)]


@pytest.mark.parametrize("kind, bound", BOUNDS)
@pytest.mark.parametrize("past, sign", [(-1e-4, 1), (1e-4, 1), (-1e-4, -1), (1e-4, -1)])
def test_agreement_bound(kind, bound, past, sign):
    ratio = 1 + sign * (bound + past)
    passes = past < 0
    found = report.Agreement(FLOP, kind, "side", bound, ratio * MEASURED, MEASURED)
    assert found.error == pytest.approx(ratio - 1, rel=1e-9, abs=0)
    assert found.passed == passes
    assert found.verdict == ("pass" if passes else "miss")
    assert report.render_checks([found])[0].endswith(f"bound {100 * bound:g}%, {found.verdict}")


@pytest.mark.parametrize("fitted, measured", [
    (None, MEASURED), (MEASURED, None), (math.nan, MEASURED), (MEASURED, math.nan), (math.inf, MEASURED),
    (MEASURED, math.inf), (0.0, MEASURED), (MEASURED, 0.0), (-MEASURED, MEASURED), (MEASURED, -MEASURED),
    ("5e-11", MEASURED), (True, MEASURED),
])
@pytest.mark.parametrize("kind, bound", BOUNDS)
def test_agreement_without_a_usable_figure_fails(kind, bound, fitted, measured):
    found = report.Agreement(FLOP, kind, "window", bound, fitted, measured)
    assert not found.passed
    assert found.verdict.startswith("miss, no usable figure")
    assert "miss" in report.render_checks([found])[0]


# The band of a lag check runs 8.1 ps either side of 430 ps
@pytest.mark.parametrize("measured_ps, passes", [(421.91, True), (421.89, False), (438.09, True), (438.11, False),
                                                 (430.0, True), (-430.0, False)])
def test_lag_band(measured_ps, passes):
    found = report.Agreement(FLOP, "lag", "side", 8.1 * PS, 430 * PS, measured_ps * PS, band=(421.9 * PS, 438.1 * PS))
    assert found.passed == passes
    verdict = "pass" if passes else "miss" if measured_ps > 0 else "miss, no usable figure"
    assert f"band 421.90 to 438.10 ps, {verdict}" in report.render_checks([found])[0]


@pytest.mark.parametrize("measured", [None, math.nan, math.inf, "430e-12", True])
def test_lag_band_without_a_usable_figure_fails(measured):
    found = report.Agreement(FLOP, "lag", "side", 8.1 * PS, 430 * PS, measured, band=(421.9 * PS, 438.1 * PS))
    assert not found.passed


@pytest.mark.parametrize("kind, bound, band", [("window", report.WINDOW_SHARE, "bound 30%"),
                                               ("lag", 8.1 * PS, "band of 8.10 ps")])
def test_agreement_that_could_not_be_made_fails(kind, bound, band):
    found = report.Agreement(FLOP, kind, "side", bound, MEASURED, MEASURED, "no span")
    assert not found.passed and found.verdict == "miss, no span"
    assert report.render_checks([found]) == [f"side: {band}, miss, no span"]


@pytest.mark.parametrize("kind, bound, fitted, measured, band", [
    ("window", report.WINDOW_SHARE, 1e-17, 0.0, "bound 30%"),
    ("lag", 8.1 * PS, 430 * PS, None, "band of 8.10 ps"),
])
def test_note_makes_a_miss(kind, bound, fitted, measured, band):
    found = report.Agreement(FLOP, kind, "side", bound, fitted, measured, note="no output left its band")
    assert not found.passed and found.verdict == "miss, no output left its band"
    assert report.render_checks([found]) == [f"side: {band}, miss, no output left its band"]


@pytest.mark.parametrize("measured, passes", [(0.0, True), (1e-18, False), (None, False)])
def test_quiet_agreement_needs_a_direct_window_of_zero(measured, passes):
    found = report.Agreement(FLOP, "window", "side", report.WINDOW_SHARE, 0.0, measured, quiet=True)
    assert found.passed == passes
    if measured:
        assert found.verdict == "miss, the direct search found a window"


def test_all_passed_needs_every_check():
    high = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, 1.1 * MEASURED, MEASURED)
    low = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, MEASURED, 1.1 * MEASURED)
    bad = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, 1.3 * MEASURED, MEASURED)
    assert report.all_passed([high, low]) and report.all_passed([low, high])
    assert not report.all_passed([high, bad]) and not report.all_passed([bad, low])
    assert not report.all_passed([])


# ---- MTBF curve ------------------------------------------------------------

def test_mtbf_plot_names_the_commit(study, tmp_path, flop_sources):
    result, _, _ = flop_sources
    path = report.plot_mtbf(result, study.mtbf, tmp_path / "figures" / "mtbf.png", "MTBF of made-up results",
                            COMMIT)
    assert path == tmp_path / "figures" / "mtbf.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with Image.open(path) as image:
        assert any(COMMIT in value for value in image.text.values()), image.text
