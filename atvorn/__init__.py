# ----------------------------------------------------------------------------
# __init__.py : Atvorn radiation-tolerant hv cell generator
# ----------------------------------------------------------------------------
"""Atvorn: thick-oxide guard-ring standard cells for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
