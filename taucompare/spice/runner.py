# ----------------------------------------------------------------------------
# runner.py  ngspice runs, result lines, checks and cache
# ----------------------------------------------------------------------------

import concurrent.futures
import contextlib
import fcntl
import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FAILURES = re.compile(r"error|warning|failed|abort|timestep too small|singular matrix|"
                      r"iteration limit|too many iterations|no convergence|can't occur|fatal", re.I)
RESULT   = re.compile(r"^tc (\d+) (\S+)(.*)$")
DIGEST   = re.compile(r"sha256 ([0-9a-f]{64})")


class SimulationError(RuntimeError):
    """A run or point that failed; it leaves no result and no cache entry."""

    def __init__(self, message, cell=None, kind=None, point=None):
        super().__init__(message)
        self.cell, self.kind, self.point = cell, kind, point    # the failed point, where one is known


@functools.cache
def ngspice_version():
    found = shutil.which("ngspice")
    if not found:
        raise SimulationError("ngspice is not on PATH")
    text = subprocess.run([found, "-v"], capture_output=True, text=True, check=False).stdout
    line = next((line.strip("* ").strip() for line in text.splitlines() if "ngspice-" in line), None)
    if not line:
        raise SimulationError(f"ngspice -v printed no version line: {text!r}")
    return line


def workers(configured):
    """The configured count, or one a core that this process may run on."""
    if configured:
        return configured
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


# ---- Log check -------------------------------------------------------------

def check_log(lines, where="log"):
    """Raise SimulationError at the first log line that reports a failure."""
    if not lines:
        raise SimulationError(f"{where}: ngspice printed nothing")
    for line in lines:
        if FAILURES.search(line):
            raise SimulationError(f"{where}: ngspice reported '{line.strip()}'")


# ---- Result lines ----------------------------------------------------------

def parse(lines, deck):
    """{index: {tag: {key: value}}}, every point with its done line and tags.

    A line whose words after the tag are all bare numbers, such as a row that
    ngspice echoes from a vector, gives the tuple of those numbers in place of
    the dict. A line that mixes bare numbers with key=value words, or holds a
    number that is not finite, fails as any unreadable value does.
    """
    found = {point.index: {} for point in deck.points}
    for line in lines:
        match = RESULT.match(line.strip())
        if not match:
            continue
        index, tag, rest = int(match[1]), match[2], match[3].split()
        if index not in found:
            raise SimulationError(f"{deck.cell} {deck.kind}: result line for unknown point {index}: {line}")
        if tag in found[index]:
            raise SimulationError(f"{deck.cell} {deck.kind}: point {index} printed {tag} twice",
                                  deck.cell, deck.kind, index)
        if rest and tag != "done" and not any("=" in word for word in rest):
            found[index][tag] = _vector(rest, line, deck, index)
            continue
        values = {}
        for word in rest:
            key, sign, text = word.partition("=")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not key or not sign or not math.isfinite(value):
                raise SimulationError(f"{deck.cell} {deck.kind}: point {index} printed an unreadable value: {line}",
                                      deck.cell, deck.kind, index)
            if key in values:
                raise SimulationError(f"{deck.cell} {deck.kind}: point {index} printed {key} twice: {line}",
                                      deck.cell, deck.kind, index)
            values[key] = value
        found[index][tag] = values
    for point in deck.points:
        seen = found[point.index]
        if "done" not in seen:
            raise SimulationError(f"{deck.cell} {deck.kind}: point {point.index} printed no result line",
                                  deck.cell, deck.kind, point.index)
        missing = [tag for tag in point.tags if tag not in seen]
        if missing:
            raise SimulationError(f"{deck.cell} {deck.kind}: point {point.index} printed no {missing[0]} line",
                                  deck.cell, deck.kind, point.index)
        del seen["done"]
    return found


def _vector(words, line, deck, index):
    try:
        values = tuple(float(word) for word in words)
    except ValueError:
        values = (math.nan,)
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{deck.cell} {deck.kind}: point {index} printed an unreadable value: {line}",
                              deck.cell, deck.kind, index)
    return values


# ---- Cache -----------------------------------------------------------------

class Cache:
    def __init__(self, folder, kit):
        self.folder, self.kit = Path(folder), kit

    @functools.cached_property
    def _fixed(self):
        digest = hashlib.sha256()
        digest.update(self.kit.spiceinit.read_bytes())
        for path in self.kit.model_files():
            digest.update(str(path).encode() + b"\0" + path.read_bytes())
        digest.update(ngspice_version().encode())
        environment = self.kit.environment()
        digest.update(f"PDK={environment['PDK']} PDK_ROOT={environment['PDK_ROOT']}".encode())
        return digest.digest()

    def key(self, deck):
        # The netlist enters by its bytes and not by its path, so a copy of the
        # project in another folder, such as a planted-fault copy, finds its entries
        text = deck.text.replace(str(Path(deck.netlist).resolve()), "NETLIST")
        digest = hashlib.sha256(self._fixed)
        digest.update(text.encode())
        digest.update(deck.netlist.read_bytes())
        return digest.hexdigest()

    def path(self, deck):
        return self.folder / f"{self.key(deck)}.txt"

    def get(self, deck):
        """The stored lines of a deck, or None when there are none or they fail their digest."""
        path = self.path(deck)
        if not path.exists():
            return None
        first, _, body = path.read_bytes().partition(b"\n")
        match = DIGEST.fullmatch(first.decode("ascii", errors="replace"))
        if not match:
            self.drop(deck, "the first line is not a sha256 line")
            return None
        if hashlib.sha256(body).hexdigest() != match[1]:
            self.drop(deck, "the lines do not match their sha256")
            return None
        try:
            return body.decode().splitlines()
        except UnicodeDecodeError:
            self.drop(deck, "the lines are not text")
            return None

    def drop(self, deck, reason):
        path = self.path(deck)
        print(f"{path}: {reason}, so the cache entry is dropped and the deck runs again", file=sys.stderr)
        path.unlink(missing_ok=True)

    def put(self, deck, lines):
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.path(deck)
        body = ("\n".join(lines) + "\n").encode()
        partial = path.with_suffix(".part")
        partial.write_bytes(b"sha256 " + hashlib.sha256(body).hexdigest().encode() + b"\n" + body)
        partial.replace(path)


# ---- Runs ------------------------------------------------------------------

def run_deck(deck, folder, kit, cache=None):
    """({index: {tag: values}}, run record) of one deck, run in its own folder or read from the cache."""
    window = sum(point.stimulus.stop for point in deck.points)
    record = {"kind": deck.kind, "cell": deck.cell, "points": len(deck.points), "window_s": window,
              "cpu_s": 0.0, "wall_s": 0.0, "peak_kb": 0, "cached": False}
    if cache is not None and (lines := cache.get(deck)) is not None:
        try:
            return parse(lines, deck), record | {"cached": True}
        except SimulationError as error:
            cache.drop(deck, str(error))

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.text)
    log = folder / "deck.log"
    started = time.perf_counter()
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                                   stdout=output, stderr=subprocess.STDOUT)
        # No wall-clock limit here, since the points, the rounds and ngspice's
        # minimum time step already bound every run.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record |= {"wall_s": time.perf_counter() - started, "cpu_s": usage.ru_utime + usage.ru_stime,
               "peak_kb": usage.ru_maxrss}

    text = log.read_text(errors="replace").splitlines()
    if process.returncode != 0:
        raise SimulationError(f"{deck.cell} {deck.kind}: ngspice exited with {process.returncode}; see {log}")
    check_log(text, f"{deck.cell} {deck.kind} ({log})")
    lines = [line.strip() for line in text if RESULT.match(line.strip())]
    found = parse(lines, deck)
    if cache is not None:
        cache.put(deck, lines)
    return found, record


@contextlib.contextmanager
def runs_lock(runs):
    """Held while decks run under a folder of run folders. Another command on
    the same build folder would empty those folders under a running ngspice,
    so the batches of both take turns."""
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    with (runs / "batch.lock").open("w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        yield


def run_decks(decks, folders, kit, cache, count):
    """[(results, record)] of each deck, `count` at a time, each deck in its own folder."""
    if len(folders) != len(decks):
        raise SimulationError(f"{len(decks)} decks were given {len(folders)} run folders")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(count, len(decks)))) as pool:
        futures = [pool.submit(run_deck, deck, Path(folder), kit, cache) for deck, folder in zip(decks, folders)]
        return [future.result() for future in futures]
