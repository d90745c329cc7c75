# ----------------------------------------------------------------------------
# run.py : ngspice worker pool with one run folder per worker
# ----------------------------------------------------------------------------
import math
import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT       = "ihp-sg13g2"
SPICEINIT = Path(PDK_ROOT) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
TIMEOUT   = 300                # seconds, a guard against a hung run
VALUE     = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
FAILED    = re.compile(r"^\s*(error\b|.*\bfailed!)", re.I)


class RunError(RuntimeError):
    pass


@dataclass
class Task:
    name: str                    # deck file name without .sp, unique
    deck: str                    # text of the deck
    names: list                  # values the deck prints, "name = number"
    files: dict = field(default_factory=dict)   # more files beside it


def read_values(text, names, deck):
    """The named values of a run, each printed exactly once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        if FAILED.match(line):
            raise RunError(f"{deck}: ngspice reported "
                           f"{line.strip()!r}")
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise RunError(f"{deck}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{deck}: {name} = {match.group(2)!r} is not "
                           "a number") from None
        if not math.isfinite(value):
            raise RunError(f"{deck}: {name} = {match.group(2)} is not "
                           "finite")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RunError(f"{deck}: no value printed for "
                       f"{', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


class Pool:
    """Runs tasks on a fixed number of workers, each in its own folder."""

    def __init__(self, root, jobs, ngspice="ngspice"):
        if jobs < 1:
            raise RunError(f"worker count {jobs} is below one")
        if shutil.which(ngspice) is None:
            raise RunError(f"{ngspice} not found")
        if not SPICEINIT.is_file():
            raise RunError(f"{SPICEINIT}: the kit's .spiceinit is missing")
        self.jobs = jobs
        self.ngspice = ngspice
        self.folders = queue.Queue()
        for worker in range(jobs):
            folder = Path(root) / f"worker{worker}"
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            shutil.copy(SPICEINIT, folder / ".spiceinit")
            self.folders.put(folder)
        self.environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=KIT,
                                OMP_NUM_THREADS="1")
        self.count = 0
        self.lock = threading.Lock()

    def run(self, task):
        folder = self.folders.get()
        try:
            for name, text in task.files.items():
                (folder / name).write_text(text)
            deck = folder / f"{task.name}.sp"
            deck.write_text(task.deck)
            try:
                done = subprocess.run([self.ngspice, "-b", deck.name],
                                      cwd=folder, env=self.environment,
                                      capture_output=True, text=True,
                                      timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                raise RunError(f"{deck}: ngspice ran past {TIMEOUT} s") \
                    from None
            log = done.stdout + done.stderr
            deck.with_suffix(".log").write_text(log)
            with self.lock:
                self.count += 1
            if done.returncode != 0:
                raise RunError(f"{deck}: ngspice exited with "
                               f"{done.returncode}")
            return read_values(log, task.names, deck)
        finally:
            self.folders.put(folder)

    def map(self, tasks):
        """Values of every task, in order; the first failure stops all."""
        tasks = list(tasks)
        with ThreadPoolExecutor(self.jobs) as executor:
            futures = [executor.submit(self.run, task) for task in tasks]
            try:
                return [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
