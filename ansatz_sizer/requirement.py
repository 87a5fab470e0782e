"""Requirement check and output folders"""

from pathlib import Path

from . import BUILD, ROOT
from .prediction import REQUIREMENT, RequirementError, load_requirement, read_requirement, read_section
from .topology import CELL

DESIGNS = ROOT / "designs" / CELL
SECOND = ROOT / "requirements" / "second_integrator.toml"
# Committed output folder of each requirement the project keeps
FOLDERS = {REQUIREMENT: DESIGNS, SECOND: ROOT / "designs" / "relaxed_ota"}


def is_default(path):
    """Whether a requirement file is the embedded default, whose outputs are committed."""
    return Path(path).resolve() == REQUIREMENT.resolve()


def outputs(path):
    """Folder of a requirement's least figures, sizing and reports: the committed design folder for the
    requirements of requirements/, a folder of its own under build/ for any other."""
    resolved = Path(path).resolve()
    return next((folder for source, folder in FOLDERS.items() if source.resolve() == resolved),
                BUILD / "requirements" / Path(path).stem)


def block_cell(path, expected, purpose):
    block = read_requirement(path).get("block")
    cell = block.get("cell") if isinstance(block, dict) else None
    if cell != expected:
        raise RequirementError(f"{path}: [block] cell {cell!r} is not {expected!r}, the cell {purpose}")


def study(path):
    from .model.loop import ModelError
    from .model.search import load_study

    try:
        return load_study(path)
    except ModelError as error:
        raise RequirementError(str(error)) from error


def check(path):
    """Read every table of a requirement that a step uses, so that a bad field stops the flow before anything is
    simulated or written. Returns the sizer's requirement and the modulator study."""
    block_cell(path, CELL, "this flow builds")
    requirement = load_requirement(path)
    found = study(path)
    if found.integrator != "first":
        raise RequirementError(f"{path}: [modulator.search] integrator is {found.integrator!r}, but the sizer "
                               f"builds the first integrator's OTA only")
    return requirement, found


def check_model(path, integrator=None):
    """Check a requirement for the modulator study alone. The first integrator's requirement is checked whole,
    because the sizer reads it too. integrator, when given, must be the one the requirement searches."""
    found = study(path)
    if integrator is not None and found.integrator != integrator:
        raise RequirementError(f"{path}: [modulator.search] integrator is {found.integrator!r}, but the "
                               f"{integrator} integrator was asked for")
    if found.integrator == "first":
        return check(path)[1]

    # No sizer reads a second integrator's requirement yet, so only its block is checked with the study
    block_cell(path, found.cell, f"that serves the {found.integrator} integrator")
    data = read_requirement(path)
    block = read_section(data, "block", ("cload_pf",), path)
    if data["block"].get("kit") != "sky130":
        raise RequirementError(f"{path}: [block] kit {data['block'].get('kit')!r} is not supported; only 'sky130' is")
    if not block["cload_pf"] > 0:
        raise RequirementError(f"{path}: [block] cload_pf must be positive, not {block['cload_pf']!r}")
    return found
