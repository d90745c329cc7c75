# ----------------------------------------------------------------------------
# library.py : the library's cell list from the sign-off file
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

from atvorn import ROOT

CONFIG = ROOT / "signoff" / "atvorn.toml"


class LibraryError(ValueError):
    pass


def library_cells(config=CONFIG):
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
        cells = data["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise LibraryError(f"{path}: no [library] cells ({error})") from None
    if not isinstance(cells, list) or not cells \
            or not all(isinstance(cell, str) and cell for cell in cells):
        raise LibraryError(f"{path}: [library] cells {cells!r} is not a "
                           "list of cell names")
    return list(cells)
