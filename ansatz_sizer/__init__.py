"""Sized, laid-out and signed-off sky130 OTAs for delta-sigma modulators."""

import os
from pathlib import Path

from .requirement import BUILD, KIT, ROOT


def pdk_file(relative):
    """Path of a file below $PDK_ROOT; FileNotFoundError says why it cannot be had."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    return path
