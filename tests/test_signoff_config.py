# ----------------------------------------------------------------------------
# test_signoff_config.py  Sign-off files agree with the study
# ----------------------------------------------------------------------------

import tomllib

from conftest import ROOT


def read(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_cell_sets_match_the_study(study):
    for name in ("sample", "all"):
        assert tuple(read(f"cells-{name}.toml")["library"]["cells"]) == study.cellset(name)


def test_corner_matches_the_kit_header(study, header):
    corners = read("taucompare.limits.toml")["corner"]
    assert [corner["name"] for corner in corners] == [study.corner]
    corner = corners[0]
    assert corner["vdd"] == header.nom_voltage
    assert corner["temp"] == header.nom_temperature
    assert corner["process"] == study.section.removeprefix("mos_")


def test_library_paths_follow_the_cell_set():
    config = read("taucompare.toml")
    assert config["corner"][0]["lib"] == ["build/lib/$cellset/taucompare_tt_1p20V_25C.lib"]
    assert config["library"]["netlist"] == "build/netlists/{cell}.sp"
    assert config["rebuilt"][0]["committed"].startswith("lib/$cellset/")
