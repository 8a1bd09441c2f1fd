# ----------------------------------------------------------------------------
# test_cache.py  Cache key, stored digests and the single thread
# ----------------------------------------------------------------------------

import dataclasses
import hashlib
import re
import shutil
from pathlib import Path

import pytest

from conftest import LATCH, captured_point, latch_deck
from taucompare.kit import KIT_NAME, Kit
from taucompare.spice.runner import Cache, parse, run_deck

MODEL_NAMES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_stat.lib")
OSDI_NAMES  = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


@pytest.fixture(scope="module")
def deck(kit, study, header, netlists, written, thresholds):
    return latch_deck([captured_point(study, header, thresholds)], netlists, written, kit, study, header)


# ---- Key -------------------------------------------------------------------

class CopiedKit:
    """Stands in for Kit over copies of its .spiceinit and two small model files."""

    def __init__(self, folder, kit, pdk=KIT_NAME, pdk_root=None):
        folder.mkdir(exist_ok=True)
        self.spiceinit = Path(shutil.copy(kit.spiceinit, folder / ".spiceinit"))
        models = kit.root / "libs.tech/ngspice/models"
        self.models = [Path(shutil.copy(models / name, folder / name)) for name in MODEL_NAMES]
        self.pdk, self.pdk_root = pdk, str(kit.pdk_root) if pdk_root is None else pdk_root

    def model_files(self):
        return list(self.models)

    def environment(self, base=None):
        return {"PDK": self.pdk, "PDK_ROOT": self.pdk_root, "OMP_NUM_THREADS": "1"}


def flip(path, offset):
    """Change one byte of a file in place."""
    data = bytearray(path.read_bytes())
    data[offset] ^= 0x01
    path.write_bytes(bytes(data))


def key(kit, deck, folder):
    # A fresh Cache each time, since one Cache reads the kit files once
    return Cache(folder, kit).key(deck)


@pytest.fixture
def copied(tmp_path, kit, deck):
    """A kit double and a deck whose netlist is a copy in the test folder."""
    netlist = Path(shutil.copy(deck.netlist, tmp_path / deck.netlist.name))
    return CopiedKit(tmp_path / "kit", kit), dataclasses.replace(deck, netlist=netlist)


FILES = {
    "netlist":      lambda double, deck: deck.netlist,
    "spiceinit":    lambda double, deck: double.spiceinit,
    "first model":  lambda double, deck: double.models[0],
    "second model": lambda double, deck: double.models[1],
}


@pytest.mark.parametrize("name", FILES)
def test_one_byte_of_a_file_changes_the_key(name, tmp_path, copied):
    double, deck = copied
    path = FILES[name](double, deck)
    before = key(double, deck, tmp_path / "cache")
    flip(path, path.stat().st_size // 2)
    assert key(double, deck, tmp_path / "cache") != before
    flip(path, path.stat().st_size // 2)
    assert key(double, deck, tmp_path / "cache") == before


def test_one_byte_of_the_deck_options_changes_the_key(tmp_path, copied):
    double, deck = copied
    options = next(line for line in deck.text.splitlines() if line.startswith(".option "))
    assert "reltol=1e-4" in options
    changed = dataclasses.replace(deck, text=deck.text.replace(options, options.replace("reltol=1e-4", "reltol=1e-5")))
    assert len(changed.text) == len(deck.text)
    assert key(double, changed, tmp_path / "cache") != key(double, deck, tmp_path / "cache")


def test_netlist_in_another_folder_keeps_the_key(tmp_path, kit, study, header, netlists, written, thresholds):
    points = [captured_point(study, header, thresholds)]
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    moved = Path(shutil.copy(written[LATCH], elsewhere))
    here = latch_deck(points, netlists, written, kit, study, header)
    there = latch_deck(points, netlists, written, kit, study, header, netlist_path=moved)
    assert str(moved) in there.text and str(moved) not in here.text
    assert key(kit, there, tmp_path / "cache") == key(kit, here, tmp_path / "cache")
    flip(moved, moved.stat().st_size // 2)
    assert key(kit, there, tmp_path / "cache") != key(kit, here, tmp_path / "cache")


@pytest.mark.parametrize("variable", ["PDK", "PDK_ROOT"])
def test_each_kit_variable_changes_the_key(variable, tmp_path, kit, copied):
    double, deck = copied
    other = {"PDK": {"pdk": "nokit"}, "PDK_ROOT": {"pdk_root": str(tmp_path / "nokit")}}[variable]
    moved = CopiedKit(tmp_path / "kit", kit, **other)
    assert moved.environment()[variable] != double.environment()[variable]
    assert key(moved, deck, tmp_path / "cache") != key(double, deck, tmp_path / "cache")


def test_key_reads_the_kit_environment_not_the_callers(monkeypatch, tmp_path, kit, deck):
    before = key(kit, deck, tmp_path / "cache")
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert key(Kit(str(kit.pdk_root)), deck, tmp_path / "cache") == before


def test_model_files_hold_the_corner_library_and_osdi_models(kit):
    loaded = [line.split()[1].strip("'") for line in kit.spiceinit.read_text().splitlines()
              if line.split()[:1] == ["osdi"]]
    assert sorted(Path(path).name for path in loaded) == sorted(OSDI_NAMES)
    files = kit.model_files()
    assert kit.root / "libs.tech/ngspice/models/cornerMOSlv.lib" in files
    for name in OSDI_NAMES:
        assert kit.root / "libs.tech/ngspice/osdi" / name in files, name


# ---- One thread ------------------------------------------------------------

def test_deck_sets_one_thread(deck):
    lines = deck.text.splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert "set num_threads=1" in control
    assert [line for line in lines if "num_threads" in line] == ["set num_threads=1"]


def test_kit_environment_sets_one_openmp_thread(monkeypatch, kit):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    assert kit.environment()["OMP_NUM_THREADS"] == "1"
    assert kit.environment({"OMP_NUM_THREADS": "8"})["OMP_NUM_THREADS"] == "1"


def test_ngspice_runs_on_one_thread(monkeypatch, tmp_path, kit, study, header, netlists, written, thresholds):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    # ngspice expands an unknown $name from its environment
    echo = '\necho "tc 0 threads ngspice=$num_threads openmp=$OMP_NUM_THREADS"'
    point = captured_point(study, header, thresholds, echo, ("threads",))
    deck = latch_deck([point], netlists, written, kit, study, header)
    results, _ = run_deck(deck, tmp_path / "run", kit)
    assert results[0]["threads"] == {"ngspice": 1.0, "openmp": 1.0}


# ---- Stored digests --------------------------------------------------------

@pytest.fixture(scope="module")
def stored(tmp_path_factory, kit, deck):
    """The results of a fresh run of the deck and the bytes of its cache entry."""
    folder = tmp_path_factory.mktemp("stored")
    cache = Cache(folder / "cache", kit)
    fresh, record = run_deck(deck, folder / "run", kit, cache)
    assert not record["cached"]
    return fresh, cache.path(deck).read_bytes()


def test_entry_carries_the_sha256_of_its_lines(stored):
    first, _, body = stored[1].partition(b"\n")
    assert first == b"sha256 " + hashlib.sha256(body).hexdigest().encode()
    assert body.decode().splitlines()[-1] == "tc 0 done"


def edited_delay(entry):
    """The entry with the last digit of its delay_ps changed and its digest kept."""
    text = entry.decode()
    match = re.search(r"delay_ps=\S*(\d)", text)
    digit = str((int(match[1]) + 1) % 10)
    return (text[:match.start(1)] + digit + text[match.end(1):]).encode()


def test_edited_delay_parses_to_another_value(deck, stored):
    fresh, entry = stored
    lines = edited_delay(entry).decode().splitlines()[1:]
    assert parse(lines, deck)[0]["Q_rise"]["delay_ps"] != fresh[0]["Q_rise"]["delay_ps"]


def digest_line(entry, change):
    """The entry with its first line changed and its lines kept."""
    first, _, body = entry.partition(b"\n")
    return change(first) + b"\n" + body


def other_last_digit(first):
    return first[:-1] + (b"1" if first.endswith(b"0") else b"0")


def signed(body):
    """An entry of these bytes under their own sha256 line."""
    return b"sha256 " + hashlib.sha256(body).hexdigest().encode() + b"\n" + body


TAMPERED = {
    "edited delay":            edited_delay,
    "digest line missing":     lambda entry: entry.partition(b"\n")[2],
    "digest one digit off":    lambda entry: digest_line(entry, other_last_digit),
    "digest one digit short":  lambda entry: digest_line(entry, lambda first: first[:-1]),
    "digest one digit long":   lambda entry: digest_line(entry, lambda first: first + b"0"),
    "digest not hex":          lambda entry: digest_line(entry, lambda first: first[:-1] + b"g"),
    "digest of another name":  lambda entry: digest_line(entry, lambda first: first.replace(b"sha256", b"sha512")),
    "empty file":              lambda entry: b"",
    "lines not text":          lambda entry: signed(entry.partition(b"\n")[2].replace(b"done", b"d\xffne")),
}


@pytest.mark.parametrize("name", TAMPERED)
def test_tampered_entry_is_dropped_and_run_again(name, tmp_path, capsys, kit, deck, stored):
    fresh, entry = stored
    tampered = TAMPERED[name](entry)
    assert tampered != entry
    cache = Cache(tmp_path / "cache", kit)
    path = cache.path(deck)
    path.parent.mkdir()
    path.write_bytes(tampered)

    results, record = run_deck(deck, tmp_path / "run", kit, cache)
    assert not record["cached"] and results == fresh
    assert (tmp_path / "run" / "deck.log").exists()
    message = capsys.readouterr().err
    assert str(path) in message and "dropped" in message

    # The fresh run stored a good entry again
    hit, record = run_deck(deck, tmp_path / "again", kit, cache)
    assert record["cached"] and hit == fresh
    assert capsys.readouterr().err == ""
