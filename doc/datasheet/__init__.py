# ------------------------------------------------------------
# __init__.py : datasheet generator for the last sign-off run
# ------------------------------------------------------------
"""Datasheet and its plots from the rx and qvco reports of one signoff run."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# band edges and centre
BAND_LOW_GHZ    = 2.400
BAND_CENTRE_GHZ = 2.44
BAND_HIGH_GHZ   = 2.4835


class DatasheetError(RuntimeError):
    """A run or record that the datasheet cannot be made from."""
