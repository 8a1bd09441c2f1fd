# ----------------------------------------------------------------------------
# test_capacitance.py  Pin capacitance against small-signal AC
# ----------------------------------------------------------------------------

import re
import string

import numpy as np

from conftest import CASES, run_plain_deck
from taucompare.characterize import capacitance
from taucompare.characterize.common import Ngspice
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

        # The bound is tight enough to catch a factor of 2 either way
        assert not within(value, small_signal_farads / 2), figure
        assert not within(value, small_signal_farads * 2), figure
