"""Sized, laid-out and signed-off sky130 OTAs for delta-sigma modulators."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KIT = "sky130"
