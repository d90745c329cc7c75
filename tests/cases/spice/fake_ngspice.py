#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fake_ngspice.py : stand-in simulator for the pool tests
# ----------------------------------------------------------------------------
# Prints what the deck's "* fake:" lines hold and exits with the code of a
# "* fake-exit:" line, so that every way a run can go wrong is reproducible.
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
for line in deck.splitlines():
    if line.startswith("* fake: "):
        print(line[len("* fake: "):])
code = re.search(r"^\* fake-exit: (\d+)", deck, re.M)
sys.exit(int(code.group(1)) if code else 0)
