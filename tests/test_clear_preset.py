# ----------------------------------------------------------------------------
# test_clear_preset.py  Clear and preset of the written ff group
# ----------------------------------------------------------------------------

import re

import pytest
from liberty.parser import parse_liberty

from conftest import NOKIT, ROOT, run_plain_deck
from taucompare.characterize.metastability import levels
from taucompare.netlist import write_spice
from taucompare.spice.deck import INSTANCE, node, render
from taucompare.stimulus import Edge, Source

CELL    = "sg13g2_sdfbbp_1"
LIBRARY = ROOT / "lib" / "all" / "taucompare_tt_1p20V_25C.lib"
NS      = 1e-9
STEP    = 5 * NS
SLEW    = 0.5       # ns, 20 to 80% as the library's thresholds
LOAD    = 10e-15    # farads on Q and on Q_N
LATE    = 0.2 * NS  # outputs are read this long before the next edge starts
VALUE   = re.compile(r"^(\w+)\s*=\s*(\S+)")
LEVELS  = {"L": 0, "H": 1}

# RESET_B and SET_B through the sequence, both asserted at power-up. Both
# are released in each order, and both are asserted from Q at 0 and at 1.
STATES = ((0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0))


# ---- Written ff group ------------------------------------------------------

def _text(value):
    return str(value).strip().strip('"')


def written_group(path, name):
    """(state names, ff attributes, {output: function}) of one cell of a Liberty."""
    library = parse_liberty(path.read_text())
    cells = [cell for cell in library.get_groups("cell") if _text(cell.args[0]) == name]
    assert len(cells) == 1, f"{path} holds {len(cells)} cells named {name}"
    groups = cells[0].get_groups("ff")
    assert len(groups) == 1, f"{name} holds {len(groups)} ff groups"
    group = groups[0]
    attributes = {key: _text(group[key]) for key in ("clear", "preset", "clear_preset_var1", "clear_preset_var2")}
    state = tuple(_text(arg) for arg in group.args)
    functions = {_text(pin.args[0]): _text(pin["function"]) for pin in cells[0].get_groups("pin")
                 if pin["function"] is not None}
    return state, attributes, functions


def literal(expression, values):
    """Value of a name or its inverse, the only forms these strings take."""
    match = re.fullmatch(r"(!?)\s*(\w+)", expression.strip())
    if match is None or match[2] not in values:
        raise ValueError(f"cannot evaluate {expression!r} over {sorted(values)}")
    return values[match[2]] ^ (match[1] == "!")


def expected(state, attributes, functions, pins, before):
    """({state name: level}, {output: level}) that the ff group states, None
    where it holds a state that is not known yet."""
    clear, preset = (literal(attributes[key], pins) for key in ("clear", "preset"))
    if clear and preset:
        words = (attributes["clear_preset_var1"], attributes["clear_preset_var2"])
        if any(word not in LEVELS for word in words):
            raise ValueError(f"clear_preset_var1 and clear_preset_var2 of {words} are not levels")
        internal = dict(zip(state, (LEVELS[word] for word in words)))
    elif clear or preset:
        internal = dict(zip(state, (int(preset), int(clear))))
    elif before is None:
        return None
    else:
        internal = before
    return internal, {output: literal(function, internal) for output, function in functions.items()}


def test_evaluation_of_the_group():
    state = ("IQ", "IQN")
    functions = {"Q": "IQ", "Q_N": "IQN"}
    attributes = {"clear": "!RESET_B", "preset": "!SET_B", "clear_preset_var1": "H", "clear_preset_var2": "L"}
    held = {"IQ": 0, "IQN": 1}
    assert expected(state, attributes, functions, {"RESET_B": 0, "SET_B": 0}, None)[1] == {"Q": 1, "Q_N": 0}
    assert expected(state, attributes, functions, {"RESET_B": 0, "SET_B": 1}, None)[1] == {"Q": 0, "Q_N": 1}
    assert expected(state, attributes, functions, {"RESET_B": 1, "SET_B": 0}, None)[1] == {"Q": 1, "Q_N": 0}
    assert expected(state, attributes, functions, {"RESET_B": 1, "SET_B": 1}, held)[1] == {"Q": 0, "Q_N": 1}
    assert expected(state, attributes, functions, {"RESET_B": 1, "SET_B": 1}, None) is None
    swapped = {**attributes, "clear_preset_var1": "L", "clear_preset_var2": "H"}
    assert expected(state, swapped, functions, {"RESET_B": 0, "SET_B": 0}, None)[1] == {"Q": 0, "Q_N": 1}
    assert expected(state, attributes, {"Q": "!IQN"}, {"RESET_B": 1, "SET_B": 0}, None)[1] == {"Q": 1}


@pytest.mark.parametrize("word", ["X", "N", ""])
def test_group_of_no_level_fails(word):
    attributes = {"clear": "!RESET_B", "preset": "!SET_B", "clear_preset_var1": word, "clear_preset_var2": "L"}
    with pytest.raises(ValueError, match="not levels"):
        expected(("IQ", "IQN"), attributes, {"Q": "IQ"}, {"RESET_B": 0, "SET_B": 0}, None)


@pytest.mark.parametrize("expression", ["RESET_B & SET_B", "!RESET", "", "!!RESET_B"])
def test_garbled_or_unknown_expression_fails(expression):
    with pytest.raises(ValueError, match="cannot evaluate"):
        literal(expression, {"RESET_B": 0, "SET_B": 1})


def test_library_without_the_cell_fails():
    with pytest.raises(AssertionError, match="holds 0 cells"):
        written_group(NOKIT, CELL)


# ---- Transistor-level sequence ---------------------------------------------
# The supply ramps up from 0 V with no initial conditions, while RESET_B and
# SET_B are held low. Every other input stays low.

def sequence_deck(kit, study, header, netlist_path, ports, supply_ramp):
    vdd = header.nom_voltage
    ramp = header.ramp(SLEW) * header.seconds
    first = supply_ramp + STEP
    starts = [0.0] + [first + STEP * (number - 1) for number in range(1, len(STATES))]
    stop = starts[-1] + STEP
    sources = []
    for column, pin in enumerate(("RESET_B", "SET_B")):
        pin_levels = [state[column] for state in STATES]
        edges = tuple(Edge(start, ramp, level) for start, level, previous
                      in zip(starts[1:], pin_levels[1:], pin_levels) if level != previous)
        sources.append(f"v{node(pin)} {node(pin)} 0 pwl({Source(pin, pin_levels[0], edges).pwl(vdd)})")
    sources += [f"v{node(pin)} {node(pin)} 0 0" for pin in ("D", "CLK", "SCE", "SCD")]

    reads = [end - LATE for end in (*starts[1:], stop)]
    measures = []
    for number, time in enumerate(reads):
        for output in ("Q", "Q_N"):
            measures.append(f"meas tran {node(output)}_{number} find v({node(output)}) at={time:.6e}")
    supplies = [f"vvdd vdd 0 pwl(0 0 {supply_ramp:.6e} {vdd:g})", "vvss vss 0 0"]
    loads = [f"c{node(output)} {node(output)} 0 {LOAD:.6e}" for output in ("Q", "Q_N")]
    deck = render("deck.sp", models=kit.models, section=study.section, netlist=netlist_path,
                  temperature=f"{header.nom_temperature:g}", supplies="\n".join(supplies),
                  sources="\n".join(sources), instance=f"{INSTANCE} {' '.join(map(node, ports))} {CELL}",
                  loads="\n".join(loads), points="\n".join([f"tran 1p {stop:.6e} 0 5p", *measures]))

    # Without its banner the template starts with .lib, which ngspice would take as the title
    return f"* {CELL} with RESET_B and SET_B asserted together\n{deck}\n"


def read_levels(log, count):
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match and re.fullmatch(r"q(_n)?_\d+", match[1]):
            found[match[1]] = float(match[2])
    missing = [f"{output}_{number}" for number in range(count) for output in ("q", "q_n")
               if f"{output}_{number}" not in found]
    assert not missing, f"the run printed no {missing[0]}\n{log}"
    return found


def test_run_that_printed_too_little_fails():
    with pytest.raises(AssertionError, match="printed no q_n_1"):
        read_levels("q_0 = 1.2e+00\nq_n_0 = 0.0e+00\nq_1 = 1.2e+00\n", 2)


@pytest.mark.parametrize("supply_ramp", [20 * NS, 0.1 * NS], ids=["supply-20ns", "supply-0.1ns"])
def test_outputs_follow_the_written_ff_group(tmp_path, kit, study, header, netlists, supply_ramp):
    state, attributes, functions = written_group(LIBRARY, CELL)
    netlist_path = tmp_path / f"{CELL}.sp"
    netlist_path.write_text(write_spice(netlists[CELL], kit.cdl))
    text = sequence_deck(kit, study, header, netlist_path, netlists[CELL].ports, supply_ramp)
    values = read_levels(run_plain_deck(tmp_path / "run", kit, text), len(STATES))

    far = levels(header)
    misses, internal = [], None
    for number, (reset_b, set_b) in enumerate(STATES):
        found = expected(state, attributes, functions, {"RESET_B": reset_b, "SET_B": set_b}, internal)
        if found is None:
            continue
        internal, stated = found
        for output, level in stated.items():
            volts = values[f"{output.lower()}_{number}"]
            print(f"state {number} RESET_B={reset_b} SET_B={set_b}: {output} {volts:.4f} V, written {level}")
            if not (volts >= far["upper"] if level else volts <= far["lower"]):
                misses.append(f"state {number} (RESET_B={reset_b}, SET_B={set_b}): {output} at {volts:.4f} V "
                              f"where the written ff group states {level}")
    assert not misses, "\n".join(misses)
