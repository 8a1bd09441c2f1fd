# ----------------------------------------------------------------------------
# test_capacitance.py  Pin capacitance reducer and small-signal AC
# ----------------------------------------------------------------------------

import dataclasses
import re
import string

import numpy as np
import pytest

from conftest import CASES, run_plain_deck
from taucompare.characterize import capacitance
from taucompare.characterize.common import CharacterizationError, Ngspice, inverted
from taucompare.netlist import write_spice

# D's Miller peak at mid-supply is about 0.1 V wide. A 13-point grid read
# 1.94 fF in a run of this deck, against 1.72 fF at 49 points and at 241.
FLOP      = "sg13g2_dfrbp_1"
BIASES    = 49
FREQUENCY = 1e6      # low enough that every internal node follows D
BOUND     = 0.20


def within(value, reference):
    return abs(value - reference) <= BOUND * reference


def small_signal(folder, kit, study, header, netlist):
    """(biases, farads) of D from one AC run at each DC bias."""
    vdd = header.nom_voltage
    biases = np.linspace(0.0, vdd, BIASES)
    text = string.Template((CASES / "dfrbp_d_small_signal.sp").read_text()).substitute(
        models=kit.models, section=study.section, netlist=netlist, temperature=f"{header.nom_temperature:g}",
        vdd=f"{vdd:g}", swing="1", load=f"{study.loads[0] * header.farads:.6e}",
        biases=" ".join(f"{bias:.6g}" for bias in biases), frequency=f"{FREQUENCY:g}")
    log = run_plain_deck(folder, kit, text)

    found = re.findall(r"^ac bias=(\S+) farads=(\S+)$", log, re.M)
    assert len(found) == BIASES, log
    printed = np.array([float(bias) for bias, _ in found])
    farads = np.array([float(value) for _, value in found])
    assert np.allclose(printed, biases, atol=1e-6)
    assert np.all(np.isfinite(farads)) and np.all(farads > 0)
    return biases, farads


# ---- Second method ---------------------------------------------------------

def test_d_capacitance_matches_small_signal_charge(tmp_path, kit, study, header, netlists, cells):
    cell = cells[FLOP]
    netlist = tmp_path / f"{FLOP}.sp"
    netlist.write_text(write_spice(netlists[FLOP], kit.cdl))

    # Charge over swing from the C(V) curve, by the trapezoid rule
    biases, farads = small_signal(tmp_path / "ac", kit, study, header, netlist)
    swing = biases[-1] - biases[0]
    small_signal_farads = np.trapezoid(farads, biases) / swing

    # The project's transient figures of D
    point = next(point for point in capacitance.points(cell, study, header) if point.values["pin"] == "D")
    simulate = Ngspice(kit, study, header, netlists, {FLOP: netlist}, tmp_path / "build")
    rows = capacitance.reduce(cell, header, [point], simulate("capacitance", cell, [point], cell.outputs))
    transient = {row["figure"]: row["value"] * header.farads for row in rows}
    assert sorted(transient) == ["fall_capacitance", "rise_capacitance"]

    print(f"D small-signal {small_signal_farads * 1e15:.4f} fF, rise {transient['rise_capacitance'] * 1e15:.4f} fF, "
          f"fall {transient['fall_capacitance'] * 1e15:.4f} fF")
    for figure, value in transient.items():
        assert within(value, small_signal_farads), figure


# ---- Reducer ---------------------------------------------------------------

TINY = 1e-9    # fC by which a charge lies on either side of zero


def charges(cell, study, header, rise, fall):
    """(points, results) of every input pin with the given charges in fC, None for no charge."""
    deck_points = capacitance.points(cell, study, header)
    results = {}
    for point in deck_points:
        results[point.index] = {}
        for tag in point.tags:
            charge = rise if tag.endswith("_rise") else fall
            results[point.index][tag] = {} if charge is None else {"charge_fc": charge}
    return deck_points, results


def test_charge_over_swing_by_hand(study, header, cells):
    cell = cells[FLOP]
    # 2.4 fC over the 1.2 V swing is 2 fF, drawn from the source on the rise
    rows = capacitance.reduce(cell, header, *charges(cell, study, header, -2.4, 2.4))
    farads = 2.4e-15 / header.nom_voltage
    assert {row["pin"] for row in rows} == set(cell.inputs)
    for row in rows:
        assert row["value"] * header.farads == pytest.approx(farads, rel=1e-12, abs=0), row


@pytest.mark.parametrize("rise, fall", [(TINY, 2.4), (-2.4, -TINY), (0.0, 2.4), (-2.4, 0.0)],
                         ids=["rise_just_past_zero", "fall_just_past_zero", "rise_zero", "fall_zero"])
def test_capacitance_not_positive_fails(study, header, cells, rise, fall):
    cell = cells[FLOP]
    with pytest.raises(CharacterizationError, match="is not positive"):
        capacitance.reduce(cell, header, *charges(cell, study, header, rise, fall))


def test_capacitance_just_inside_zero_passes(study, header, cells):
    cell = cells[FLOP]
    rows = capacitance.reduce(cell, header, *charges(cell, study, header, -TINY, TINY))
    assert all(row["value"] > 0 for row in rows)


@pytest.mark.parametrize("rise, fall", [(None, 2.4), (-2.4, None)], ids=["rise", "fall"])
def test_missing_charge_fails(study, header, cells, rise, fall):
    cell = cells[FLOP]
    with pytest.raises(CharacterizationError, match="no charge was printed"):
        capacitance.reduce(cell, header, *charges(cell, study, header, rise, fall))


# ---- Output sense ----------------------------------------------------------

def test_inverted_output_follows_the_state(cells):
    cell = cells[FLOP]
    assert (inverted(cell, "Q"), inverted(cell, "Q_N")) == (False, True)


def test_function_that_is_no_state_fails(cells):
    cell = dataclasses.replace(cells[FLOP], function={"Q": "IQ", "Q_N": "!IQ"})
    with pytest.raises(CharacterizationError, match="function !IQ of Q_N is not a state"):
        inverted(cell, "Q_N")
