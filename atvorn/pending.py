# ----------------------------------------------------------------------------
# pending.py : hand comparison misses against signoff/pending
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

from atvorn import ROOT

PENDING = ROOT / "signoff" / "pending"
WORD    = r"[A-Za-z0-9_.*-]+"
KEY     = re.compile(rf"{WORD}(?::{WORD})+")
PREFIX  = re.compile(rf"{WORD}(?::{WORD})*")

# signoff reads the keys NAME:CHECK of its configuration atvorn (and
# NAME-VARIANT), so a comparison may not take that first word
SIGNOFF = "atvorn"


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    passed: bool
    reason: str = ""             # of a miss


@dataclass
class Verdict:
    prefix: str
    path: Path
    agreed: list = field(default_factory=list)     # rows
    listed: list = field(default_factory=list)     # (row, listed reason)
    unlisted: list = field(default_factory=list)   # rows
    stale: list = field(default_factory=list)      # (key, why)

    @property
    def passed(self):
        return not self.unlisted and not self.stale

    def lines(self):
        found = [f"pending {self.prefix}: {len(self.agreed)} agreed, "
                 f"{len(self.listed)} listed misses, {len(self.unlisted)} "
                 f"unlisted misses, {len(self.stale)} stale rows in "
                 f"{self.path}"]
        found += [f"  listed   {row.key}: {reason}"
                  for row, reason in self.listed]
        found += [f"  UNLISTED {row.key}: {row.reason or 'miss'}, and "
                  f"no row of this key in {self.path}"
                  for row in self.unlisted]
        found += [f"  STALE    {key}: {why}, remove the row"
                  for key, why in self.stale]
        return found


# ---- pending file ----------------------------------------------------------
def parse(text, where="pending"):
    """Rows of the file as key -> reason."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if not KEY.fullmatch(key):
            raise PendingError(f"{where}:{number}: key {key!r} is not words "
                               f"joined by colons")
        if len(words) < 2 or not words[1].strip():
            raise PendingError(f"{where}:{number}: {key} has no reason")
        if key in found:
            raise PendingError(f"{where}:{number}: {key} is listed twice")
        found[key] = words[1].strip()
    return found


def read(path=PENDING):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot be read ({error})") from None
    return parse(text, str(path))


# ---- judgement -------------------------------------------------------------
def check_prefix(prefix):
    if not isinstance(prefix, str) or not PREFIX.fullmatch(prefix):
        raise PendingError(f"prefix {prefix!r} is not words joined by "
                           f"colons")
    first = prefix.split(":")[0]
    if first == SIGNOFF or first.startswith(f"{SIGNOFF}-"):
        raise PendingError(f"prefix {prefix}: keys of {SIGNOFF} are "
                           f"signoff's own")


def rows_of(prefix, rows):
    found = []
    for item in rows:
        row = item if isinstance(item, Row) else Row(*item)
        if not isinstance(row.key, str) or not KEY.fullmatch(row.key) \
                or not row.key.startswith(f"{prefix}:"):
            raise PendingError(f"row key {row.key!r} is not a key under "
                               f"{prefix}")
        if not isinstance(row.passed, bool):
            raise PendingError(f"{row.key}: passed is {row.passed!r}, not "
                               f"True or False")
        if not isinstance(row.reason, str):
            raise PendingError(f"{row.key}: reason {row.reason!r} is not "
                               f"text")
        if any(other.key == row.key for other in found):
            raise PendingError(f"{row.key}: the comparison gives this row "
                               f"twice")
        found.append(row)
    if not found:
        raise PendingError(f"{prefix}: the comparison gives no row")
    return found


def judge(prefix, rows, path=PENDING, listed=None):
    """Verdict on the gated rows of one comparison, each a Row or a (key,
    passed, reason) tuple with its key under the comparison's prefix:

        verdict = judge("hand:char", [
            Row("hand:char:energy:rise", True),
            Row("hand:char:energy:fall", False, "1.54 times the hand value")])
        print("\n".join(verdict.lines()))
        return 0 if verdict.passed else 1

    A miss passes only when the pending file holds a row of exactly its
    key. A row under the prefix whose comparison now agrees, or that names
    no row of the comparison, is stale and fails. listed, a key -> reason
    table, stands in for the file."""
    check_prefix(prefix)
    rows = rows_of(prefix, rows)
    if listed is None:
        listed = read(path)
    verdict = Verdict(prefix, Path(path))
    for row in rows:
        if row.passed:
            verdict.agreed.append(row)
        elif row.key in listed:
            verdict.listed.append((row, listed[row.key]))
        else:
            verdict.unlisted.append(row)
    known = {row.key: row for row in rows}
    for key in sorted(listed):
        if not key.startswith(f"{prefix}:"):
            continue
        if key not in known:
            verdict.stale.append((key, "listed, but the comparison has no "
                                       "row of this key"))
        elif known[key].passed:
            verdict.stale.append((key, "listed, but the comparison now "
                                       "agrees"))
    return verdict
