# ----------------------------------------------------------------------------
# test_kit.py  Kit paths, cell names, header and areas
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from conftest import NOKIT
from taucompare.kit import KIT_NAME, Kit, KitError, read_header



def liberty_head(header):
    """The Liberty's text before its first cell group."""
    text = header.path.read_text()
    return text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]


def attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.M)
    assert match, f"no {name} in the Liberty"
    return match[1]


def delay_index(text, number):
    template = re.search(r"lu_table_template\s*\(\s*(\w+)\s*\)\s*\{\s*variable_1\s*:\s*input_net_transition\s*;(.*?)\}",
                         text, re.S)
    assert template, "no delay template in the Liberty"
    values = re.search(rf'index_{number}\s*\(\s*"([^"]+)"', template[2])[1]
    return [float(value) for value in values.split(",")]


# ---- Paths -----------------------------------------------------------------

def test_missing_kit_folder_names_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match=re.escape(str(tmp_path / KIT_NAME))):
        Kit()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_empty_kit_folder_names_missing_cdl(tmp_path):
    (tmp_path / KIT_NAME).mkdir()
    with pytest.raises(KitError, match=re.escape(str(tmp_path / KIT_NAME / "libs.ref/sg13g2_stdcell/cdl"))):
        Kit(tmp_path)


def test_missing_kit_liberty_names_it(kit):
    with pytest.raises(KitError, match=re.escape(str(kit.liberty_folder / "sg13g2_stdcell_nokit.lib"))):
        kit.header("sg13g2_stdcell_nokit")


# ---- Cell names ------------------------------------------------------------

def test_cell_in_cdl_is_confirmed(kit):
    kit.confirm_cell("sg13g2_dfrbp_1")


def test_cell_not_in_cdl_fails_naming_it(kit):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.confirm_cell("sg13g2_nocell_1")


# ---- Header ----------------------------------------------------------------

NUMBERS = {
    "input_rise":      "input_threshold_pct_rise",
    "input_fall":      "input_threshold_pct_fall",
    "output_rise":     "output_threshold_pct_rise",
    "output_fall":     "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
    "slew_derate":     "slew_derate_from_library",
    "nom_voltage":     "nom_voltage",
    "nom_temperature": "nom_temperature",
    "nom_process":     "nom_process",
}

TEXTS = {
    "time_unit":          "time_unit",
    "voltage_unit":       "voltage_unit",
    "current_unit":       "current_unit",
    "leakage_power_unit": "leakage_power_unit",
}


# The kit's thresholds are pairwise equal and its derate is 1, so each header
# test reads the made-up Liberty too, whose nine values all differ.
@pytest.fixture(params=["kit", "nokit"])
def either_header(request, header):
    return header if request.param == "kit" else read_header(NOKIT)


# Thresholds and derate of the made-up Liberty
NOKIT_NUMBERS = {
    "input_rise":      30.0,
    "input_fall":      40.0,
    "output_rise":     60.0,
    "output_fall":     70.0,
    "slew_lower_rise": 10.0,
    "slew_lower_fall": 20.0,
    "slew_upper_rise": 80.0,
    "slew_upper_fall": 90.0,
    "slew_derate":     0.6,
}


def test_nokit_values_all_differ():
    assert len(set(NOKIT_NUMBERS.values())) == len(NOKIT_NUMBERS)


@pytest.mark.parametrize("field", NOKIT_NUMBERS)
def test_nokit_header_number(field):
    assert getattr(read_header(NOKIT), field) == NOKIT_NUMBERS[field]


@pytest.mark.parametrize("field, name", NUMBERS.items(), ids=NUMBERS.values())
def test_header_number_matches_liberty_text(either_header, field, name):
    assert getattr(either_header, field) == float(attribute(liberty_head(either_header), name))


@pytest.mark.parametrize("field, name", TEXTS.items(), ids=TEXTS.values())
def test_header_unit_matches_liberty_text(either_header, field, name):
    assert getattr(either_header, field) == attribute(liberty_head(either_header), name)


def test_header_load_unit_matches_liberty_text(either_header):
    number, unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)",
                             liberty_head(either_header)).groups()
    assert either_header.capacitive_load_unit == (float(number), unit)


def test_header_operating_conditions_match_liberty_text(either_header):
    expected = re.search(r"operating_conditions\s*\(\s*\"?(\w+)", liberty_head(either_header))[1]
    assert either_header.operating_conditions == expected


def test_header_ranges_match_delay_template(either_header):
    slews, loads = delay_index(liberty_head(either_header), 1), delay_index(liberty_head(either_header), 2)
    assert either_header.slew_range == (min(slews), max(slews))
    assert either_header.load_range == (min(loads), max(loads))


def test_header_units_in_si(header):
    assert header.seconds == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.farads == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_nokit_header_units_in_si():
    nokit = read_header(NOKIT)
    assert nokit.seconds == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert nokit.farads == pytest.approx(1e-15, rel=1e-6, abs=0)


def test_unknown_time_unit_fails(header):
    with pytest.raises(KitError, match="1fortnight"):
        dataclasses.replace(header, time_unit="1fortnight").seconds


def test_header_attribute_missing_fails_naming_it(tmp_path, header):
    head = re.sub(r"^\s*nom_voltage\s*:.*\n", "", liberty_head(header), count=1, flags=re.M)
    path = tmp_path / "nokit.lib"
    path.write_text(head + "  cell (nocell) {\n  }\n}\n")
    with pytest.raises(KitError, match="nom_voltage"):
        read_header(path)


def test_unequal_rise_and_fall_slew_spans_fail(tmp_path, header):
    head = re.sub(r"^(\s*slew_upper_threshold_pct_fall\s*:\s*)[\d.]+", r"\g<1>70", liberty_head(header), count=1, flags=re.M)
    path = tmp_path / "nokit.lib"
    path.write_text(head + "  cell (nocell) {\n  }\n}\n")
    with pytest.raises(KitError, match="unequal spans"):
        read_header(path)


def test_header_without_cell_group_fails(tmp_path, header):
    path = tmp_path / "nokit.lib"
    path.write_text(liberty_head(header) + "}\n")
    with pytest.raises(KitError, match="no cell group"):
        read_header(path)


# ---- Ramp ------------------------------------------------------------------

def test_ramp_of_each_slew(either_header):
    head = liberty_head(either_header)
    derate = float(attribute(head, "slew_derate_from_library"))
    share = (float(attribute(head, "slew_upper_threshold_pct_rise"))
             - float(attribute(head, "slew_lower_threshold_pct_rise"))) / 100
    for slew in delay_index(head, 1):
        assert either_header.ramp(slew) == pytest.approx(slew * derate / share, rel=1e-12, abs=0)


def test_nokit_ramp():
    # 70 ps between 10% and 80% at a derate of 0.6 is a ramp of 60 ps
    assert read_header(NOKIT).ramp(70.0) == pytest.approx(60.0, rel=1e-12, abs=0)


# ---- Environment and area --------------------------------------------------

def test_environment_sets_kit_over_caller(kit):
    env = kit.environment({"PDK": "nokit", "HOME": "/nohome"})
    assert env["PDK"] == KIT_NAME
    assert env["PDK_ROOT"] == str(kit.pdk_root)
    assert env["HOME"] == "/nohome"


def test_environment_from_process_sets_kit(kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert kit.environment()["PDK"] == KIT_NAME


def test_area_matches_lef_size(kit):
    macro = re.search(r"^MACRO sg13g2_dfrbp_1\s*$(.*?)^END sg13g2_dfrbp_1\s*$", kit.lef.read_text(), re.M | re.S)[1]
    width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro).groups()
    assert kit.area("sg13g2_dfrbp_1") == pytest.approx(float(width) * float(height), rel=1e-12, abs=0)


def test_area_of_unknown_cell_fails_naming_it(kit):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.area("sg13g2_nocell_1")


# ---- Unit names ------------------------------------------------------------

def test_unit_names_of_the_kit_header(header):
    assert (header.time_name, header.load_name) == ("ns", "pF")


def test_unit_names_of_the_made_up_header():
    made_up = read_header(NOKIT)
    assert (made_up.time_name, made_up.load_name) == ("ps", "fF")


def test_unknown_load_unit_fails(header):
    changed = dataclasses.replace(header, capacitive_load_unit=(1.0, "nokitf"))
    with pytest.raises(KitError, match="nokitf"):
        changed.farads
    with pytest.raises(KitError, match="nokitf"):
        changed.load_name
