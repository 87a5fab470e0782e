"""Requirement check and output folders"""

from pathlib import Path

from . import BUILD, ROOT
from .prediction import REQUIREMENT, RequirementError, load_requirement, read_requirement
from .topology import CELL

DESIGNS = ROOT / "designs" / CELL


def is_default(path):
    """Whether a requirement file is the embedded default, whose outputs are committed."""
    return Path(path).resolve() == REQUIREMENT.resolve()


def outputs(path):
    """Folder of a requirement's least figures, sizing and reports: the committed design folder for the
    default requirement, a folder of its own under build/ for any other."""
    return DESIGNS if is_default(path) else BUILD / "requirements" / Path(path).stem


def check(path):
    """Read every table of a requirement that a step uses, so that a bad field stops the flow before anything is
    simulated or written. Returns the sizer's requirement and the modulator study."""
    from .model.loop import ModelError
    from .model.search import load_study

    requirement = load_requirement(path)
    cell = read_requirement(path)["block"].get("cell")
    if cell != CELL:
        raise RequirementError(f"{path}: [block] cell {cell!r} is not {CELL!r}, the cell this flow builds")
    try:
        study = load_study(path)
    except ModelError as error:
        raise RequirementError(str(error)) from error
    return requirement, study
