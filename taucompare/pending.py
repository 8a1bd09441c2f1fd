# ----------------------------------------------------------------------------
# pending.py  Reader of the list of unmet figures
# ----------------------------------------------------------------------------

NAME = "taucompare"


class PendingError(RuntimeError):
    """A cell or figure left out with no row of the pending list to say so."""


def rows(path):
    """{key: reason} of each row that is not a comment."""
    if not path.is_file():
        raise PendingError(f"missing list of unmet figures: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *words = line.split()
        if len(words) < 3:
            raise PendingError(f"{path}:{number}: {key} needs a reason of three words or more")
        if key in found:
            raise PendingError(f"{path}:{number}: {key} stands twice")
        found[key] = " ".join(words)
    return found


def covering_row(path, cell, corner, cellset):
    """The row that leaves a cell out of the library of a cell set."""
    item = f"liberty:{cell}/{corner}/present"
    for name in (NAME, f"{NAME}-{cellset}"):
        if f"{name}:{item}" in rows(path):
            return f"{name}:{item}"
    raise PendingError(f"{cell} is not characterised and no row {NAME}:{item} stands in {path}")


def listed_tests(path):
    """{test node id: reason} of the kept failing cases, listed as test:NODEID."""
    return {key.removeprefix("test:"): reason for key, reason in rows(path).items() if key.startswith("test:")}
