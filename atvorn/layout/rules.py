# ----------------------------------------------------------------------------
# rules.py : kit design-rule values read from the PDK
# ----------------------------------------------------------------------------
"""Rule values of the kit's KLayout DRC table, by the kit's own names."""

import json
import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(RuntimeError):
    pass


class Rules:
    """Read-only view of one kit's rule table, in um."""

    def __init__(self, kit=KIT, pdk_root=None):
        root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set; the rule table of kit "
                            f"{kit} cannot be found")
        self.kit = kit
        self.path = Path(root) / kit / TABLE
        if not self.path.is_file():
            raise RuleError(f"rule table of kit {kit} not found: {self.path}")
        try:
            data = json.loads(self.path.read_text())
            self._table = data["drc_rules"]
        except (ValueError, KeyError, TypeError) as error:
            raise RuleError(f"rule table {self.path} is unreadable: {error}")

    def __getitem__(self, name):
        if name not in self._table:
            raise RuleError(f"rule {name} is missing from {self.path}")
        value = self._table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise RuleError(f"rule {name} in {self.path} is not a number: "
                            f"{value!r}")
        return float(value)

    @property
    def grid(self):
        return self["grid"]
