# ----------------------------------------------------------------------------
# kit.py : kit paths, corners and the deck header
# ----------------------------------------------------------------------------
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from atvorn import ROOT
from atvorn.spice import SimulationError

KIT    = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "atvorn.limits.toml"

# hv model sections of cornerMOShv.lib, by process
MODELS = {"tt": "mos_tt", "ss": "mos_ss"}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# ---- kit paths -------------------------------------------------------------
# PDK_ROOT is read at each call, so that a test or a caller can point the
# layer at another installation without reloading the module.
def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_root():
    return pdk_root() / KIT


def spiceinit():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"{path}: the kit's .spiceinit is missing")
    return path


# ---- corners ---------------------------------------------------------------
def corners(path=LIMITS):
    """Corners of the locked limits file, in its order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]),
                            float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: corner {entry!r} is incomplete "
                                  f"or garbled ({error})") from None
        if not (math.isfinite(corner.vdd) and corner.vdd > 0
                and math.isfinite(corner.temp)):
            raise SimulationError(f"{path}: corner {corner.name} has supply "
                                  f"{corner.vdd} V and temperature "
                                  f"{corner.temp} C")
        found.append(corner)
    if not found:
        raise SimulationError(f"{path}: no [[corner]]")
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise SimulationError(f"{path}: corner names repeat in {names}")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SimulationError(f"{path}: no corner named {name!r}")


# ---- deck header -----------------------------------------------------------
def header(corner, vdd=None):
    """Model section, temperature and supply of a deck at a corner; a study
    that moves the supply passes its own."""
    if corner.process not in MODELS:
        raise SimulationError(f"corner {corner.name}: no hv model section "
                              f"for process {corner.process!r}")
    supply = corner.vdd if vdd is None else vdd
    if not (isinstance(supply, (int, float)) and math.isfinite(supply)
            and supply > 0):
        raise SimulationError(f"corner {corner.name}: supply {supply!r} is "
                              "not a positive number")
    return [f".lib cornerMOShv.lib {MODELS[corner.process]}",
            f".temp {corner.temp:g}",
            f".param vdd={supply:g}"]
