# ----------------------------------------------------------------------------
# runs.py : names of the runs that make committed reports
# ----------------------------------------------------------------------------
import datetime
import subprocess

from atvorn import ROOT


def describe(command, sources):
    """Command, date and the commit of the sources a report came from."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse",
                                 "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status",
                                "--porcelain", "--", *sources],
                               capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    state = " with uncommitted changes" if dirty else ""
    return (f"`{command}` on {datetime.date.today().isoformat()}, sources "
            f"at commit {commit}{state}")
