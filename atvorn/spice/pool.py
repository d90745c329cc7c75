# ----------------------------------------------------------------------------
# pool.py : ngspice workers, one run folder each
# ----------------------------------------------------------------------------
import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from atvorn.spice import SimulationError, kit, read

THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.M)
NAME   = re.compile(r"^[A-Za-z0-9_.+-]+$")


@dataclass
class Task:
    name: str                    # deck file name without .sp
    deck: str                    # text of the deck
    values: list = field(default_factory=list)    # printed "name = number"
    tables: list = field(default_factory=list)    # wrdata files it writes
    files: dict = field(default_factory=dict)     # more files beside it


@dataclass
class Result:
    values: dict                 # name -> number
    tables: dict                 # file -> {vector: [numbers]}


def check(task):
    if not NAME.match(task.name):
        raise SimulationError(f"deck name {task.name!r} is not a plain "
                              "file name")
    if not task.values and not task.tables:
        raise SimulationError(f"{task.name}.sp: asks for no value and no "
                              "table, so a silent run would pass")
    if not THREAD.search(task.deck):
        raise SimulationError(f"{task.name}.sp: no 'set num_threads = 1' "
                              "in the control block")
    for name in [*task.tables, *task.files]:
        if not NAME.match(name) or name == f"{task.name}.sp":
            raise SimulationError(f"{task.name}.sp: file name {name!r} is "
                                  "not a plain name beside the deck")


class Pool:
    """ngspice on a fixed number of workers, each in its own folder with
    its own copy of the kit's .spiceinit."""

    def __init__(self, root, jobs, ngspice="ngspice"):
        if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
            raise SimulationError(f"worker count {jobs} is below one")
        if shutil.which(ngspice) is None:
            raise SimulationError(f"{ngspice} not found")
        init = kit.spiceinit()
        self.jobs = jobs
        self.ngspice = ngspice
        self.folders = queue.Queue()
        for worker in range(jobs):
            folder = Path(root) / f"worker{worker}"
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            shutil.copy(init, folder / ".spiceinit")
            self.folders.put(folder)

        # ngspice reads .spiceinit from its working folder, and the kit's
        # file finds the models through PDK_ROOT and PDK
        self.environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()),
                                PDK=kit.KIT, OMP_NUM_THREADS="1")
        self.count = 0
        self.lock = threading.Lock()

    # ---- one run
    def run(self, task):
        check(task)
        folder = self.folders.get()
        try:
            return self._run(task, folder)
        finally:
            self.folders.put(folder)

    def _run(self, task, folder):
        deck = folder / f"{task.name}.sp"
        for name in task.tables:
            (folder / name).unlink(missing_ok=True)
        for name, text in task.files.items():
            (folder / name).write_text(text)
        deck.write_text(task.deck)
        try:
            done = subprocess.run([self.ngspice, "-b", deck.name],
                                  cwd=folder, env=self.environment,
                                  stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True)
        except OSError as error:
            raise SimulationError(f"{deck}: {self.ngspice} did not start "
                                  f"({error})") from None
        log = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(log)
        with self.lock:
            self.count += 1
        if done.returncode != 0:
            raise SimulationError(f"{deck}: ngspice exited with "
                                  f"{done.returncode}")
        read.check_log(log, deck)
        values = read.values(done.stdout, task.values, deck) \
            if task.values else {}
        tables = {name: read.table(folder / name, deck)
                  for name in task.tables}
        return Result(values, tables)

    # ---- many runs
    def each(self, function, items):
        """function(item) for every item on the pool's workers, results in
        the items' order. The first failure in that order is raised once
        the runs already started have ended; the rest are not started."""
        items = list(items)
        with ThreadPoolExecutor(self.jobs) as executor:
            futures = [executor.submit(function, item) for item in items]
            wait(futures, return_when=FIRST_EXCEPTION)
            for future in futures:
                if future.done() and future.exception() is not None:
                    for other in futures:
                        other.cancel()
                    break
            wait(futures)
            for future in futures:
                if not future.cancelled() and future.exception() is not None:
                    raise future.exception()
            return [future.result() for future in futures]

    def map(self, tasks):
        return self.each(self.run, tasks)
