# ----------------------------------------------------------------------------
# read.py : strict readers of ngspice logs, prints and tables
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

from atvorn.spice import SimulationError

VALUE  = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
FAILED = re.compile(r"^\s*(error\b|.*\bfailed!|.*timestep too small"
                    r"|.*simulation\(s\) aborted)", re.I)


def check_log(text, deck):
    """Refuse a run whose log holds an error line, a failed measure or an
    aborted analysis. ngspice exits with 0 after "Timestep too small", and
    its measures then end at the abort, so the log is the only sign."""
    for line in text.splitlines():
        if FAILED.match(line):
            raise SimulationError(f"{deck}: ngspice reported "
                                  f"{line.strip()!r}")


def values(text, names, deck):
    """The named values of a run, each printed exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise SimulationError(f"{deck}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{deck}: {name} = {match.group(2)!r} is "
                                  "not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{deck}: {name} = {match.group(2)} is "
                                  "not finite")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{deck}: no value printed for "
                              f"{', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def table(path, deck):
    """Columns of a wrdata file written with wr_vecnames and
    wr_singlescale, by lower-case vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{deck}: no table {path.name} written")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise SimulationError(f"{deck}: table {path.name} holds fewer than "
                              "two rows")
    names = rows[0].lower().split()
    if not names or len(set(names)) != len(names):
        raise SimulationError(f"{deck}: table {path.name} has the header "
                              f"{rows[0]!r}")
    columns = {name: [] for name in names}
    for row in rows[1:]:
        words = row.split()
        if len(words) != len(names):
            raise SimulationError(f"{deck}: table {path.name} has the row "
                                  f"{row!r}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise SimulationError(f"{deck}: table {path.name} has the "
                                      f"row {row!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{deck}: {name} in table {path.name} "
                                      "is not finite")
            columns[name].append(value)
    return columns
