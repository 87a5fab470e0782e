"""Hand-over views of a cell"""

import functools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .requirement import BUILD, REQUIREMENT, ROOT, RequirementError, default_cell, load_requirement


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


@dataclass(frozen=True)
class CellViews:
    """The files that a cell's Verilog-A model and datasheet are written from and into, named from its
    requirement, and its testbench folder, the one folder of its sign-off configuration's decks."""
    requirement: Path
    cell: str
    integrator: str
    benches: Path

    @property
    def is_default(self):
        return self.cell == default_cell()

    @property
    def option(self):
        """The option that names the requirement on a command line, empty for the default requirement."""
        if Path(self.requirement).resolve() == REQUIREMENT.resolve():
            return ""
        return f" --requirement {shown(self.requirement)}"

    def output(self, kind):
        """The build folder of one kind of view. The default requirement's cell keeps the folder itself,
        and any other cell has a folder of its own inside it."""
        return BUILD / kind if self.is_default else BUILD / kind / self.cell

    @property
    def design(self):
        return ROOT / "designs" / self.cell

    @property
    def limits(self):
        return ROOT / "signoff" / f"{self.cell}.limits.toml"

    @property
    def config(self):
        return ROOT / "signoff" / f"{self.cell}.toml"

    @property
    def report(self):
        return BUILD / "signoff" / self.cell / "report.json"

    @property
    def bias(self):
        return BUILD / self.cell / "bias.spice"

    @property
    def bias_input(self):
        return f"build/{self.cell}/bias.spice"

    @property
    def bias_include(self):
        return f".include $ROOT/build/{self.cell}/bias.spice"

    @property
    def source(self):
        return self.design / f"{self.cell}.va"

    @property
    def module(self):
        return f"{self.cell}_va"

    @property
    def osdi(self):
        return self.output("behavioural") / f"{self.cell}.osdi"

    @property
    def cards(self):
        return self.output("behavioural") / "cards"

    @property
    def check_report(self):
        return self.output("behavioural") / "check.md"

    @property
    def datasheet(self):
        return self.design / "datasheet.md"

    @property
    def sizing(self):
        return self.design / "sizing.toml"

    @property
    def prediction(self):
        return self.design / "prediction.md"

    @property
    def verification(self):
        return self.design / "verification.md"

    @property
    def least(self):
        return self.design / "least_opamp.toml"

    @property
    def lef(self):
        return self.design / f"{self.cell}.lef"


def bench_folder(config):
    """The one folder that holds every deck of a sign-off configuration."""
    try:
        tables = tomllib.loads(Path(config).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RequirementError(f"cannot read the testbenches of {config}: {error}") from error
    decks = [bench["deck"] for bench in tables.get("bench", []) if isinstance(bench, dict) and "deck" in bench]
    folders = sorted({(ROOT / deck).parent for deck in decks})
    if len(folders) != 1:
        raise RequirementError(f"{config}: the decks lie in {len(folders)} folders "
                               f"({', '.join(map(shown, folders)) or 'none'}), not in one")
    return folders[0]


@functools.cache
def cell_views(requirement=REQUIREMENT):
    """The views of a requirement's cell, after its whole requirement and its sign-off files are read."""
    requirement = Path(requirement)
    found = load_requirement(requirement)
    views = CellViews(requirement, found.cell, found.modulator.integrator, None)
    for path in (views.limits, views.config):
        if not path.is_file():
            raise RequirementError(f"{requirement}: the cell {found.cell} has no {shown(path)}")
    return CellViews(requirement, found.cell, found.modulator.integrator, bench_folder(views.config))
