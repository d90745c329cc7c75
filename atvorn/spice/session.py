# ----------------------------------------------------------------------------
# session.py : libngspice sessions, every run in a forked copy
# ----------------------------------------------------------------------------
import ctypes
import ctypes.util
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

from atvorn.spice import SimulationError, kit, read


# ---- exact numbers and printed vectors -------------------------------------
def exact(value):
    """Expression that ngspice's front end evaluates to exactly the double
    value, as an integer over a product of powers of two. A decimal number
    would not do, because the front end and the netlist parser round the
    same digits to different doubles."""
    value = float(value)
    if not math.isfinite(value):
        raise SimulationError(f"{value!r} is not a finite number")
    numerator, denominator = value.as_integer_ratio()
    if abs(numerator) >= 2 ** 53:
        raise SimulationError(f"{value!r} has no exact expression in integers "
                         "the front end reads exactly")
    factors = []
    while denominator > 1:
        factor = min(denominator, 1 << 30)
        factors.append(str(factor))
        denominator //= factor
    if not factors:
        return f"({numerator})"
    return f"({numerator} / ({' * '.join(factors)}))"


def printed(log, name, deck):
    """The numbers printed once as 'name = value' or as 'name = (values)'
    in a log, the list running on over lines up to its bracket."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith(f"{name} = ")]
    if len(starts) != 1:
        raise SimulationError(f"{deck}: {len(starts)} values of {name} "
                              "printed, expected one")
    index = starts[0]
    value = lines[index][len(name) + 3:]
    if value.lstrip().startswith("("):
        while ")" not in value and index + 1 < len(lines):
            index += 1
            value += " " + lines[index]
        if ")" not in value or value.strip()[-1] != ")":
            raise SimulationError(f"{deck}: {name} = {value!r} is not "
                                  "closed")
        value = value.strip()[1:-1]
    try:
        numbers = [float(word) for word in value.split()]
    except ValueError:
        raise SimulationError(f"{deck}: {name} = {value!r} is not a "
                              "number list") from None
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise SimulationError(f"{deck}: {name} = {value!r} is not a "
                              "finite number list")
    return numbers


# ---- session process -------------------------------------------------------
# A session is a Python process holding libngspice with one chain loaded.
# Every run is a forked copy of it, so that each run starts from the state
# of a freshly loaded deck, as a batch run does, without reading the models
# again. A run in a process that has run before can converge to another
# operating point near the lowest supply, where the device currents are
# close to ngspice's absolute tolerance.
def serve():
    """Session side: JSON orders on stdin, one JSON answer each."""
    answers = os.fdopen(os.dup(1), "w")
    os.dup2(2, 1)
    library = ctypes.CDLL(ctypes.util.find_library("ngspice")
                          or "libngspice.so.0")
    lines = []

    def collect(text, ident, user):
        line = text.decode(errors="replace")
        lines.append(line.split(" ", 1)[1] if " " in line else "")
        return 0

    def quiet(*arguments):
        return 0

    callbacks = (
        ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int,
                         ctypes.c_void_p)(collect),
        ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int,
                         ctypes.c_void_p)(quiet),
        ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool,
                         ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)(quiet),
        ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)(quiet))
    library.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None,
                         None, callbacks[3], None)

    def obey(order):
        lines.clear()
        for command in order["commands"]:
            library.ngSpice_Command(command.encode())
        Path(order["log"]).write_text("\n".join(lines) + "\n")

    for request in sys.stdin:
        order = json.loads(request)
        if order["fork"]:
            child = os.fork()
            if child == 0:
                try:
                    obey(order)
                finally:
                    os._exit(0)
            _, status = os.waitpid(child, 0)
            code = os.waitstatus_to_exitcode(status)
        else:
            obey(order)
            code = 0
        answers.write(json.dumps({"code": code}) + "\n")
        answers.flush()
    return 0


# ---- caller's side --------------------------------------------------------
class Session:
    """The caller's side of a session, in its own folder."""
    command = [sys.executable, "-m", "atvorn.spice.session"]

    def __init__(self, folder, text, environment):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True)
        shutil.copy(kit.spiceinit(), self.folder / ".spiceinit")
        deck = self.folder / "circuit.sp"
        deck.write_text(text)
        try:
            with (self.folder / "session.err").open("w") as errors:
                self.process = subprocess.Popen(
                    self.command, cwd=self.folder, env=environment,
                    stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                    stderr=errors, text=True, bufsize=1)
        except OSError as error:
            raise SimulationError(f"{deck}: session did not start "
                                  f"({error})") from None
        try:
            log = self.order(["set num_threads = 1", "set wr_singlescale",
                              "set wr_vecnames", "source circuit.sp"],
                             deck, fork=False)
            if not any(line.startswith("Circuit: ") for line in
                       log.splitlines()):
                raise SimulationError(f"{deck}: ngspice loaded no circuit")
        except BaseException:
            self.close()
            raise

    def order(self, commands, deck, fork=True):
        """Log of the commands, run in a forked copy of the session unless
        fork is off. Every log is checked, and an error line fails it."""
        log = Path(deck).with_suffix(".log")
        log.unlink(missing_ok=True)
        try:
            self.process.stdin.write(json.dumps({
                "commands": commands, "log": log.name, "fork": fork}) + "\n")
            self.process.stdin.flush()
            answer = self.process.stdout.readline()
        except OSError as error:
            raise SimulationError(f"{deck}: session closed ({error})") \
                from None
        if not answer:
            raise SimulationError(f"{deck}: session ended with "
                                  f"{self.process.wait()} before its answer")
        try:
            code = json.loads(answer)["code"]
        except (ValueError, KeyError, TypeError):
            raise SimulationError(f"{deck}: session answered "
                                  f"{answer.strip()!r}") from None
        if not log.is_file():
            raise SimulationError(f"{deck}: the run wrote no log")
        text = log.read_text()
        if code != 0:
            raise SimulationError(f"{deck}: the run ended with {code}")
        read.check_log(text, deck)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.close()
            except OSError:
                pass
        self.process.wait()


if __name__ == "__main__":
    sys.exit(serve())
