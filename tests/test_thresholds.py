# ----------------------------------------------------------------------------
# test_thresholds.py  Header thresholds into the measure lines
# ----------------------------------------------------------------------------

import re

import pytest

from taucompare.measure import RAIL_BAND, Thresholds, constraint_measures, delay_measures

# The made-up Liberty's eight thresholds and derate all differ, so a swap of
# any two changes a level, where the kit's 50/50 and 20/80 would hide it.
VDD = 1.5
EXPECTED = {
    "vdd":         VDD,
    "input_rise":  0.30,
    "input_fall":  0.40,
    "output_rise": 0.60,
    "output_fall": 0.70,
    "lower_rise":  0.10,
    "lower_fall":  0.20,
    "upper_rise":  0.80,
    "upper_fall":  0.90,
    "derate":      0.6,
}


@pytest.fixture(scope="module")
def made_up(made_up_header):
    return Thresholds.from_header(made_up_header)


# ---- From the header -------------------------------------------------------

@pytest.mark.parametrize("field", EXPECTED)
def test_threshold_from_header(made_up, field):
    assert getattr(made_up, field) == pytest.approx(EXPECTED[field], rel=1e-12, abs=0)


def test_supply_given_over_header(made_up_header):
    thresholds = Thresholds.from_header(made_up_header, vdd=1.1)
    assert thresholds.vdd == 1.1
    assert thresholds.input_rise == pytest.approx(0.30)


# ---- Measure lines ---------------------------------------------------------

def measure_line(text, tag, kind):
    """(trigger volts, trigger edge, target volts, target edge) of one measure."""
    line = next(line for line in text.splitlines() if line.strip().startswith(f"meas tran {tag}_{kind} "))
    found = re.findall(r"v\((\w+)\) val=(\S+) (rise|fall)=1", line)
    assert len(found) == 2, line
    return [(node, float(volts), edge) for node, volts, edge in found]


# Shares of the supply at each edge. A falling slew runs from upper to lower.
INPUT  = {"rise": EXPECTED["input_rise"],  "fall": EXPECTED["input_fall"]}
OUTPUT = {"rise": EXPECTED["output_rise"], "fall": EXPECTED["output_fall"]}
SLEW   = {"rise": (EXPECTED["lower_rise"], EXPECTED["upper_rise"]),
          "fall": (EXPECTED["upper_fall"], EXPECTED["lower_fall"])}

EDGES = [("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")]


@pytest.mark.parametrize("reference, output", EDGES, ids=[f"{a}_to_{b}" for a, b in EDGES])
def test_measure_lines(made_up, reference, output):
    tag = f"Q_{output}"
    text = delay_measures(2, tag, "CLK", reference == "rise", "Q", output == "rise", 1e-9, 3e-9, made_up)

    # Delay from the clock's input level to the output's own level
    (trigger, trigger_volts, trigger_edge), (target, target_volts, target_edge) = measure_line(text, tag, "delay")
    assert (trigger, trigger_edge, target, target_edge) == ("clk", reference, "q", output)
    assert trigger_volts == pytest.approx(INPUT[reference] * VDD, rel=1e-6, abs=0)
    assert target_volts == pytest.approx(OUTPUT[output] * VDD, rel=1e-6, abs=0)

    # Slew between the output edge's two slew levels
    (first, first_volts, first_edge), (second, second_volts, second_edge) = measure_line(text, tag, "slew")
    assert (first, first_edge, second, second_edge) == ("q", output, "q", output)
    assert (first_volts, second_volts) == pytest.approx(tuple(share * VDD for share in SLEW[output]), rel=1e-6, abs=0)


def when_line(text, tag, kind):
    """(node, volts, edge, count) of one `when` measure."""
    line = next(line for line in text.splitlines() if line.strip().startswith(f"meas tran {tag}_{kind} "))
    node, volts, edge, count = re.search(r"when v\((\w+)\)=(\S+) (rise|fall)=(\w+)", line).groups()
    return node, float(volts), edge, count


@pytest.mark.parametrize("reference, output", EDGES, ids=[f"{a}_to_{b}" for a, b in EDGES])
def test_constraint_measure_lines(made_up, reference, output):
    text = constraint_measures(4, "judged", "Q", output == "rise", 1e-9, 3e-9, "CLK", reference == "rise", 0.9e-9,
                               made_up)

    # Reference at its input level, output crossings at the output's own level
    assert when_line(text, "judged", "reference") == ("clk", pytest.approx(INPUT[reference] * VDD, rel=1e-6, abs=0),
                                                      reference, "1")
    assert when_line(text, "judged", "first") == ("q", pytest.approx(OUTPUT[output] * VDD, rel=1e-6, abs=0), output, "1")
    assert when_line(text, "judged", "last") == ("q", pytest.approx(OUTPUT[output] * VDD, rel=1e-6, abs=0), output, "LAST")

    # Crossings count from their own start times, and the end is read at the window end
    lines = {line.split()[2]: line for line in text.splitlines() if line.strip().startswith("meas tran ")}
    assert lines["judged_reference"].endswith("td=9.000000e-10")
    assert lines["judged_first"].endswith("td=1.000000e-09") and lines["judged_last"].endswith("td=1.000000e-09")
    assert "at=3.000000e-09" in lines["judged_end"] and "from=1.000000e-09 to=3.000000e-09" in lines["judged_peak"]

    # The end band lies at the rail the output moves toward
    band = (1 - RAIL_BAND) * VDD if output == "rise" else RAIL_BAND * VDD
    assert re.search(rf"if judged_end {'>' if output == 'rise' else '<'} {band:.6g}$", text, re.M)
    assert re.search(rf"if judged_peak {'>' if output == 'rise' else '<'} {OUTPUT[output] * VDD:.6g}$", text, re.M)
