# ----------------------------------------------------------------------------
# test_delay.py  Clock-to-Q procedure against a plain deck
# ----------------------------------------------------------------------------

import dataclasses
import re
import string

from conftest import CASES, run_plain_deck
from taucompare.characterize import delay
from taucompare.characterize.common import Ngspice
from taucompare.netlist import write_spice
from taucompare.spice.deck import TAIL

FLOP    = "sg13g2_dfrbp_1"
AGREE_S = 0.5e-12


def plain_clock_to_q(folder, kit, study, header, netlist, stimulus):
    """{measure: seconds} of the plain deck, driven by the corners of `stimulus`."""
    vdd = header.nom_voltage
    text = string.Template((CASES / "dfrbp_clock_to_q.sp").read_text()).substitute(
        models=kit.models, section=study.section, netlist=netlist, temperature=f"{header.nom_temperature:g}",
        vdd=f"{vdd:g}", half=f"{vdd / 2:g}", load=f"{stimulus.load:.6e}", stop=f"{stimulus.stop + TAIL:.6e}",
        clk=stimulus.source("CLK").pwl(vdd), d=stimulus.source("D").pwl(vdd),
        reset_b=stimulus.source("RESET_B").pwl(vdd))
    log = run_plain_deck(folder, kit, text)
    found = dict(re.findall(r"^(q_rise|q_fall)\s*=\s*(\S+)", log, re.M))
    assert sorted(found) == ["q_fall", "q_rise"], log
    return {name: float(value) for name, value in found.items()}


# ---- Hand check ------------------------------------------------------------

def test_clock_to_q_matches_plain_deck(tmp_path, kit, study, header, netlists, cells):
    cell = cells[FLOP]
    netlist = tmp_path / f"{FLOP}.sp"
    netlist.write_text(write_spice(netlists[FLOP], kit.cdl))
    slew, load = study.slews[2], study.loads[2]
    one = dataclasses.replace(study, slews=(slew,), loads=(load,))

    simulate = Ngspice(kit, one, header, netlists, {FLOP: netlist}, tmp_path / "build")
    rows = delay.characterize(cell, one, header, simulate)
    figures = {row["figure"]: row["value"] * header.seconds for row in rows if row["pin"] == "Q"}
    assert {row["index_1"] for row in rows} == {slew} and {row["index_2"] for row in rows} == {load}

    stimulus = delay.points(cell, one, header)[0].stimulus
    plain = plain_clock_to_q(tmp_path / "plain", kit, study, header, netlist, stimulus)
    print(f"Q at slew {slew} and load {load}: cell_rise {figures['cell_rise'] * 1e12:.3f} ps against "
          f"{plain['q_rise'] * 1e12:.3f} ps, cell_fall {figures['cell_fall'] * 1e12:.3f} ps against "
          f"{plain['q_fall'] * 1e12:.3f} ps")
    assert abs(figures["cell_rise"] - plain["q_rise"]) <= AGREE_S
    assert abs(figures["cell_fall"] - plain["q_fall"]) <= AGREE_S


# ---- Rows ------------------------------------------------------------------

def test_flip_flop_rows_are_clock_arcs_only(study, header, cells):
    cell = cells[FLOP]
    points = delay.points(cell, study, header)
    assert [point.values for point in points[:2]] == [{"slew": study.slews[0], "load": study.loads[0]},
                                                      {"slew": study.slews[0], "load": study.loads[1]}]
    assert len(points) == len(study.slews) * len(study.loads)

    vdd = header.nom_voltage
    results = {point.index: {tag: {"end": vdd if tag.endswith("_rise") else 0.0,
                                   "peak": vdd if tag.endswith("_rise") else 0.0,
                                   "delay_ps": 100.0, "slew_ps": 20.0} for tag in point.tags}
               for point in points}
    rows = delay.reduce(cell, header, points, results)
    arcs = {(row["pin"], row["related_pin"], row["timing_type"]) for row in rows}
    assert arcs == {("Q", "CLK", "rising_edge"), ("Q_N", "CLK", "rising_edge")}
    assert len(rows) == 2 * 4 * len(points)
