# ----------------------------------------------------------------------------
# test_motis_proof.py  Solver proof on the square-law inverter chain
# ----------------------------------------------------------------------------
# The bounds are those of the architecture's section 8.1. Each test prints
# its figures, so that `pytest -s` gives the proof's datasheet figures.

import functools

import numpy as np
import pytest

from square_law_reference import backward_euler, largest_difference, rk4
from taucompare.measure import first_crossing
from taucompare.motis.example import inverter_chain, output, read_example
from taucompare.motis.solver import exact, ita, simulate

PS = 1e-12

CROSSING_PS      = 1.5      # each 0.9 V crossing against RK4
NODE_V           = 0.020    # every node against RK4
EQUAL_V          = 1e-9     # a solve of the backward Euler system against the full Newton solve
RATIO_LOW        = 1.6      # error ratio as h halves
RATIO_HIGH       = 2.5
HALVED_STEPS_PS  = (8.0, 4.0, 2.0, 1.0, 0.5)
FREEZING_EPS_V   = 0.01
EXACT_TOLERANCE  = 1e-13    # V, the exact node solve's last Newton move
EXACT_STEPS      = 50
STAGES           = 4


@functools.cache
def example():
    return read_example()


@functools.cache
def chain():
    return inverter_chain(example(), STAGES)


@functools.cache
def reference():
    return rk4(chain(), example().stop)


@functools.cache
def full_newton():
    return backward_euler(chain(), example().stop, example().h)


def crossing_ps(times, volts):
    level = example().supply / 2
    return first_crossing(times, volts, level, volts[-1] > level) / PS


# ---- Against RK4 -----------------------------------------------------------

def test_crossings_and_nodes_against_rk4():
    run = simulate(chain(), example().h, example().stop)
    print()
    for stage in range(1, STAGES + 1):
        name = output(stage)
        solved = crossing_ps(run.times, run.waves[name])
        wanted = crossing_ps(reference().times, reference().waves[name])
        print(f"{name}: 0.9 V crossing {solved:8.2f} ps, RK4 {wanted:8.2f} ps, {solved - wanted:+.2f} ps")
        assert abs(solved - wanted) <= CROSSING_PS, name
    largest = largest_difference(run, reference())
    print(f"largest node difference from RK4 {largest * 1e3:.2f} mV")
    assert largest <= NODE_V
    assert run.waves[output(STAGES)][-1] > 0.99 * example().supply


def test_error_ratio_as_the_step_halves():
    errors = [largest_difference(simulate(chain(), h * PS, example().stop), reference())
              for h in HALVED_STEPS_PS]
    ratios = [coarse / fine for coarse, fine in zip(errors, errors[1:])]
    print()
    print("h (ps)      " + "".join(f"{h:>9g}" for h in HALVED_STEPS_PS))
    print("error (mV)  " + "".join(f"{1e3 * error:>9.3f}" for error in errors))
    print("ratio       " + " " * 9 + "".join(f"{ratio:>9.3f}" for ratio in ratios))
    assert all(RATIO_LOW <= ratio <= RATIO_HIGH for ratio in ratios), ratios


# ---- Against the full backward Euler solve ---------------------------------

def test_exact_node_solves_equal_the_full_backward_euler_solve():
    run = simulate(chain(), example().h, example().stop, method=exact(EXACT_TOLERANCE, EXACT_STEPS))
    largest = largest_difference(run, full_newton())
    print(f"\nexact node solves against the full Newton solve: {largest:.3g} V")
    assert largest <= EQUAL_V


def test_ita_equals_the_full_backward_euler_solve(study):
    settings = study.ita
    run = simulate(chain(), example().h, example().stop, method=ita(settings.tolerance_v, settings.max_sweeps))
    largest = largest_difference(run, full_newton())
    steps = len(run.times) - 1
    print(f"\nita against the full Newton solve: {largest:.3g} V, {run.sweeps / steps:.2f} sweeps a step")
    assert largest <= EQUAL_V


def test_one_sweep_stays_near_the_full_backward_euler_solve():
    run = simulate(chain(), example().h, example().stop)
    largest = largest_difference(run, full_newton())
    print(f"\none Newton step a node against the full Newton solve: {largest * 1e3:.3f} mV")
    assert 0 < largest <= NODE_V


# ---- Skipping --------------------------------------------------------------

def test_large_skip_threshold_freezes_y1_between_the_rails():
    frozen = simulate(chain(), example().h, example().stop, eps=FREEZING_EPS_V)
    settled = simulate(chain(), example().h, example().stop)
    first = frozen.waves[output(1)]
    supply = example().supply
    print(f"\ny1 at the window end: {first[-1]:.3f} V with eps {FREEZING_EPS_V} V, "
          f"{settled.waves[output(1)][-1]:.2e} V with eps 0")
    assert 0.1 * supply < first[-1] < 0.9 * supply
    assert np.all(first[len(first) // 2:] == first[-1])
    assert settled.waves[output(1)][-1] < 0.01 * supply


def test_no_skipping_updates_every_node_at_every_step():
    run = simulate(chain(), example().h, example().stop)
    steps = len(run.times) - 1
    assert run.updates == {output(stage): steps for stage in range(1, STAGES + 1)}
    assert run.sweeps == steps


@pytest.mark.parametrize("stages", [STAGES, 8])
def test_skipping_cuts_updates_and_stays_near_the_full_run(stages):
    circuit = inverter_chain(example(), stages)
    full = simulate(circuit, example().h, example().stop)
    skipped = simulate(circuit, example().h, example().stop, eps=1e-4)
    largest = max(np.abs(full.waves[name] - skipped.waves[name]).max() for name in full.updates)
    print(f"\n{stages} stages: {full.total_updates} updates without skipping, {skipped.total_updates} with "
          f"eps 1e-4 V, largest change {largest * 1e3:.2f} mV")
    assert skipped.total_updates < 0.5 * full.total_updates
    assert largest < 0.01
