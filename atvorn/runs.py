# ----------------------------------------------------------------------------
# runs.py : names of the runs that make committed reports
# ----------------------------------------------------------------------------
import datetime
import re
import subprocess

from atvorn import ROOT

# Files that CI rebuilds and compares byte for byte say this in their
# header and hold no date and no commit, because a committed file cannot
# name the commit that holds it.
REBUILT = "rebuilt from the sources of its own commit"

UNKNOWN = "unknown"


class RunError(ValueError):
    pass


# ---- record of one run -----------------------------------------------------
def _git(*args):
    return subprocess.run(["git", "-C", str(ROOT), *args],
                          capture_output=True, text=True,
                          check=True).stdout.strip()


def record(command, sources):
    """Command, date, commit and state of the sources of a run starting
    now. A tree that git cannot read gives an unknown commit and state."""
    try:
        commit = _git("rev-parse", "HEAD")
        clean = not _git("status", "--porcelain", "--", *sources)
    except (OSError, subprocess.CalledProcessError):
        commit, clean = UNKNOWN, None
    return {"command": command,
            "date": datetime.date.today().isoformat(),
            "commit": commit, "clean": clean}


def checked(raw, where="run record"):
    """A run record read back, or RunError when it is missing or garbled."""
    if not isinstance(raw, dict):
        raise RunError(f"{where}: {raw!r} is not a run record")
    missing = [key for key in ("command", "date", "commit", "clean")
               if key not in raw]
    if missing:
        raise RunError(f"{where}: no {', '.join(missing)}")
    command, date, commit, clean = (raw["command"], raw["date"],
                                    raw["commit"], raw["clean"])
    if not isinstance(command, str) or not command.strip():
        raise RunError(f"{where}: command {command!r} is empty")
    if not isinstance(date, str) or not re.fullmatch(r"\d{4}-\d\d-\d\d",
                                                       date):
        raise RunError(f"{where}: date {date!r} is not YYYY-MM-DD")
    try:
        datetime.date.fromisoformat(date)
    except ValueError:
        raise RunError(f"{where}: date {date!r} is no calendar day") \
            from None
    if commit == UNKNOWN:
        if clean is not None:
            raise RunError(f"{where}: an unknown commit has no known state")
    elif not isinstance(commit, str) or \
            not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise RunError(f"{where}: commit {commit!r} is not a git hash")
    elif not isinstance(clean, bool):
        raise RunError(f"{where}: clean {clean!r} is not true or false")
    return {"command": command, "date": date, "commit": commit,
            "clean": clean}


def text(run):
    """One line naming a run, for the report written from it."""
    run = checked(run)
    if run["commit"] == UNKNOWN:
        source = "sources at an unknown commit"
    else:
        source = f"sources at commit {run['commit'][:7]}"
        if not run["clean"]:
            source += " with uncommitted changes"
    return f"`{run['command']}` on {run['date']}, {source}"


def describe(command, sources):
    """Command, date and the commit of the sources a report came from."""
    return text(record(command, sources))


# ---- stamps in rebuilt files -----------------------------------------------
MONTHS = ("january|february|march|april|may|june|july|august|september|"
          "october|november|december|jan|feb|mar|apr|jun|jul|aug|sep|sept|"
          "oct|nov|dec")

DATES = [re.compile(r"\b\d{4}[-/.]\d{1,2}[-/.]\d{1,2}\b"),
         re.compile(r"\b\d{1,2}[-/.]\d{1,2}[-/.]\d{4}\b"),
         re.compile(rf"\b\d{{1,2}}\s+(?:{MONTHS})\.?,?\s+\d{{4}}\b", re.I),
         re.compile(rf"\b(?:{MONTHS})\.?\s+\d{{1,2}}(?:st|nd|rd|th)?,?\s+"
                    r"\d{4}\b", re.I)]

NAMED = re.compile(r"\bcommit\s+((?=[0-9a-f]*\d)[0-9a-f]{7,40})\b", re.I)
HASH = re.compile(r"(?<![0-9A-Za-z_.+-])([0-9a-f]{7,40})(?![0-9A-Za-z_])")


def commits(words):
    """The words that name a commit of the repository."""
    words = sorted(set(words))
    if not words:
        return set()
    try:
        answer = subprocess.run(
            ["git", "-C", str(ROOT), "cat-file", "--batch-check"],
            input="".join(f"{word}^{{commit}}\n" for word in words),
            capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git cannot look up commits: {error}") from None
    lines = answer.splitlines()
    if len(lines) != len(words):
        raise RunError(f"git answered {len(lines)} lines for {len(words)} "
                       "words")
    return {word for word, line in zip(words, lines)
            if not line.endswith(" missing") and " commit " in f"{line} "}


def stamps(content):
    """Dates and commits in a text: every date written in a usual form,
    every hash after the word commit, and every other hex word of at least
    seven characters, with a digit and a letter, that names a commit."""
    found = []
    for pattern in DATES:
        found += [f"date {match.group(0)}"
                  for match in pattern.finditer(content)]
    found += [f"commit {match.group(1)}" for match in NAMED.finditer(content)]
    named = {match.group(1) for match in NAMED.finditer(content)}
    candidates = {word for word in HASH.findall(content)
                  if word not in named and re.search(r"\d", word)
                  and re.search(r"[a-f]", word)}
    found += [f"commit {word}" for word in sorted(commits(candidates))]
    return found


# ---- runs named in a report ------------------------------------------------
NAMING = re.compile(r"`([^`\n]+)` on (\d{4}-\d\d-\d\d), sources at "
                    r"(?:commit ([0-9a-f]{7,40})( with uncommitted changes)?"
                    r"|an unknown commit)")


def named(content):
    """Every run that a report names, in the form that text writes."""
    return [{"command": match.group(1), "date": match.group(2),
             "commit": match.group(3) or UNKNOWN,
             "clean": None if match.group(3) is None
             else match.group(4) is None}
            for match in NAMING.finditer(content)]
