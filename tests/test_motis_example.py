# ----------------------------------------------------------------------------
# test_motis_example.py  Inverter chain of the solver proof
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import CASES
from taucompare.config import ConfigError
from taucompare.motis.circuit import MotisError, SquareLaw
from taucompare.motis.example import EXAMPLE, GROUND, INPUT, SUPPLY, inverter_chain, output, read_example
from test_config import DROP, changed, fails


def test_example_carries_the_reference_figures():
    example = read_example()
    assert (example.supply, example.threshold, example.k, example.capacitance) == (1.8, 0.5, 200e-6, 10e-15)
    assert (example.input_start, example.input_stop) == pytest.approx((0.10e-9, 0.15e-9), rel=1e-12, abs=0)
    assert (example.h, example.stop) == pytest.approx((1e-12, 1e-9), rel=1e-12, abs=0)


def test_chain_alternates_its_start_levels_and_links_each_stage():
    example = read_example()
    chain = inverter_chain(example, 3)
    assert chain.order == [output(1), output(2), output(3)]
    assert [chain.initial[output(stage)] for stage in (1, 2, 3)] == [example.supply, 0.0, example.supply]
    assert all(chain.capacitance[name] == example.capacitance for name in chain.order)
    assert [(device.polarity, device.gate, device.drain, device.source) for device in chain.devices] == [
        ("p", INPUT, "y1", SUPPLY), ("n", INPUT, "y1", GROUND),
        ("p", "y1", "y2", SUPPLY), ("n", "y1", "y2", GROUND),
        ("p", "y2", "y3", SUPPLY), ("n", "y2", "y3", GROUND)]
    assert all(isinstance(device, SquareLaw) and device.k == example.k for device in chain.devices)
    times, volts = chain.fixed[INPUT]
    assert list(times) == [0.0, example.input_start, example.input_stop]
    assert list(volts) == [0.0, 0.0, example.supply]


@pytest.mark.parametrize("stages", [0, -1, 2.0, True], ids=["zero", "negative", "float", "boolean"])
def test_chain_without_a_whole_stage_fails(stages):
    with fails(MotisError, "one stage or more"):
        inverter_chain(read_example(), stages)


BROKEN = [
    # case                 key               change     named
    ("missing_supply",     "supply_v",       DROP,      "missing key supply_v"),
    ("unknown_key",        "lambda_per_v",   0.0,       "unknown key lambda_per_v"),
    ("text_k",             "k_a_per_v2",     "200e-6",  "k_a_per_v2"),
    ("boolean_h",          "h_ps",           True,      "h_ps"),
    ("nan_capacitance",    "capacitance_f",  math.nan,  "capacitance_f"),
    ("zero_capacitance",   "capacitance_f",  0.0,       "capacitance_f"),
    ("negative_k",         "k_a_per_v2",     -200e-6,   "k_a_per_v2"),
    ("threshold_at_supply", "threshold_v",   1.8,       "threshold_v must lie below supply_v"),
    ("ramp_backward",      "input_stop_ns",  0.10,      "input ramp"),
    ("ramp_past_stop",     "input_stop_ns",  1.0,       "input ramp"),
    ("step_as_long_as_ramp", "h_ps",         50.0,      "h_ps must be shorter"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_example_names_key(tmp_path, key, change, named):
    with fails(ConfigError, named):
        read_example(changed(tmp_path, EXAMPLE, key, change))


@pytest.mark.parametrize("key, value", [("threshold_v", 1.8 - 1e-6), ("input_stop_ns", 1.0 - 1e-6),
                                        ("h_ps", 50.0 - 1e-6)],
                         ids=["threshold_below_supply", "ramp_before_stop", "step_below_ramp"])
def test_example_just_inside_its_limits_reads(tmp_path, key, value):
    assert read_example(changed(tmp_path, EXAMPLE, key, value))


def test_garbled_example_fails():
    with fails(ConfigError, "square_law_garbled.toml"):
        read_example(CASES / "square_law_garbled.toml")


def test_missing_example_fails(tmp_path):
    with fails(ConfigError, "no such file"):
        read_example(tmp_path / "absent.toml")
