"""Requirement files"""

import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
FOLDER = ROOT / "requirements"
REQUIREMENT = FOLDER / "first_integrator.toml"
SECOND = FOLDER / "second_integrator.toml"
KIT = "sky130"
CELL_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# Least drawn length in um of each device kind, the smallest lmin of the model bins of
# sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt in combined/continuous/models_fet.spice
LEAST_LENGTH = {"nfet": 0.15, "pfet": 0.35}
KIND_NAMES = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}
# A MIM unit is a square of at most this side in um
MIM_SIDE = 30.0

MARGINS = ("gain", "unity_gain_bandwidth", "phase_margin_deg", "slew", "supply_current", "input_offset")
WIRING = ("x_ff", "x_to_vout_ff", "mir_ff", "tail_ff", "vout_ff", "bda_ff")
# Rows the search may give up, the sizer's rows
ROWS = ("gain", "gain_at_step_low", "gain_at_step_high", "unity_gain_bandwidth", "phase_margin", "slew_rise",
        "slew_fall", "supply_current", "input_offset")

# Sizing grid: the bias row, the Miller units, and the lengths and finger counts of each group
GRID_NUMBERS = ("ibias_ua", "bias_finger_ua", "source_length_um", "nominal_second_stage_length_um",
                "reference_sink_length_um")
GRID_LISTS = ("pair_lengths_um", "pair_fingers", "mirror_lengths_um", "mirror_fingers", "second_stage_lengths_um",
              "output_fingers")
GRID_COUNTS = ("least_tail_fingers", "most_tail_fingers", "nominal_output_fingers")
GRID_KEYS = GRID_NUMBERS + GRID_LISTS + GRID_COUNTS + ("miller",)
# Device kind of each length of the grid
GRID_LENGTHS = {"source_length_um": "pfet", "pair_lengths_um": "pfet", "mirror_lengths_um": "nfet",
                "second_stage_lengths_um": "nfet", "nominal_second_stage_length_um": "nfet",
                "reference_sink_length_um": "nfet"}

# Modulator study
INTEGRATORS = ("first", "second")
# The cell that serves each integrator of the tile
INTEGRATOR_CELLS = {"first": "integrator_ota", "second": "relaxed_ota"}
# Titles of the cells' reports
CELL_TITLES = {"integrator_ota": "Integrator OTA", "relaxed_ota": "Relaxed OTA"}
PARAMETERS = ("gain", "slew", "gbw")
HELD = ("gain_db", "slew_vus", "gbw_mhz")
MODULATOR_TABLES = ("reference", "search", "sky130") + INTEGRATORS
# Tables of a requirement
SECTIONS = ("block", "margins", "headroom", "wiring", "grid", "search", "modulator")


class RequirementError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """The sizer's candidate grid, enumerated in this order. Currents in A, lengths and sides in um."""
    ibias: float
    bias_finger: float
    source_length: float
    miller: tuple
    pair_lengths: tuple
    pair_fingers: tuple
    mirror_lengths: tuple
    mirror_fingers: tuple
    second_stage_lengths: tuple
    nominal_second_stage_length: float
    tail_fingers: tuple
    output_fingers: tuple
    nominal_output_fingers: int
    reference_sink_length: float


@dataclass(frozen=True)
class Modulator:
    """The [modulator] tables as written, in the lab's units: slew rate in V/us, GBW in MHz."""
    sample_rate_mhz: float
    samples: int
    tone_khz: float
    amplitude_v: float
    amplitude_offsets_db: tuple
    band_khz: float
    full_scale_v: float
    ki1: float
    ki2: float
    kff: float
    time_constant: str
    sqndr_min_db: float
    reference: dict
    integrator: str
    steps_per_decade: int
    decades: int
    passes: int
    order: tuple
    sky130_full_scale_v: float
    held: dict | None
    held_table: str | None


@dataclass(frozen=True)
class Requirement:
    cell: str
    kit: str
    cload: float
    margins: dict
    headroom: float
    step: float
    wiring: dict
    relax: tuple
    spend: tuple
    grid: Grid
    modulator: Modulator
    source: Path
    steps: int = 1


def read_section(data, name, keys, path, others=()):
    """Numbers of one table, each present, finite and not negative, with no key the table does not know."""
    table = data
    for part in name.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    if not isinstance(table, dict):
        raise RequirementError(f"{path}: missing [{name}] table")
    values = {}
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RequirementError(f"{path}: [{name}] {key} is missing or not a number: {value!r}")
        if value < 0:
            raise RequirementError(f"{path}: [{name}] {key} must not be negative: {value!r}")
        values[key] = float(value)
    unknown = sorted(key for key in set(table) - set(keys) - set(others) - {"cell", "kit"}
                     if not isinstance(table[key], dict))
    if unknown:
        raise RequirementError(f"{path}: [{name}] has unknown keys {', '.join(unknown)}")
    return values


def read_requirement(path):
    """Tables of a requirement file."""
    path = Path(path)
    if not path.is_file():
        raise RequirementError(f"{path}: requirement file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RequirementError(f"{path}: not a readable TOML file: {error}") from error


def cell_of(data, path):
    """The cell of [block], which names the design and build folders, the subcircuit and the layout."""
    block = data.get("block")
    if not isinstance(block, dict):
        raise RequirementError(f"{path}: missing [block] table")
    cell = block.get("cell")
    if not isinstance(cell, str) or not CELL_NAME.match(cell):
        raise RequirementError(f"{path}: [block] cell {cell!r} is not a plain identifier (letters, digits and "
                               f"underscores, not starting with a digit)")
    return cell


def read_cell(path):
    return cell_of(read_requirement(path), path)


@functools.cache
def default_cell():
    """The cell of the embedded default requirement, for the steps that are given no requirement."""
    return read_cell(REQUIREMENT)


def whole_number(table, key, path, name):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise RequirementError(f"{path}: [{name}] {key} must be a whole number of at least 1, not {value!r}")
    return value


def number_list(table, key, path, whole=False):
    """A non-empty list of distinct positive numbers, whole numbers if asked."""
    value = table.get(key)
    name = f"{path}: [grid] {key}"
    if not isinstance(value, list) or not value:
        raise RequirementError(f"{name} must be a non-empty list, not {value!r}")
    for item in value:
        if whole and (isinstance(item, bool) or not isinstance(item, int) or item < 1):
            raise RequirementError(f"{name} holds {item!r}, which is not a whole number of at least 1")
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or not item > 0:
            raise RequirementError(f"{name} holds {item!r}, which is not a positive number")
    if len(set(value)) != len(value):
        raise RequirementError(f"{name} holds a value more than once")
    return tuple(int(item) if whole else float(item) for item in value)


def read_grid(data, path):
    table = data.get("grid")
    if not isinstance(table, dict):
        raise RequirementError(f"{path}: missing [grid] table")
    unknown = sorted(set(table) - set(GRID_KEYS))
    if unknown:
        raise RequirementError(f"{path}: [grid] has unknown keys {', '.join(unknown)}")
    for key in GRID_KEYS:
        if key not in table:
            raise RequirementError(f"{path}: [grid] {key} is missing")
    numbers = read_section(data, "grid", GRID_NUMBERS, path, others=GRID_LISTS + GRID_COUNTS + ("miller",))
    for key, value in numbers.items():
        if not value > 0:
            raise RequirementError(f"{path}: [grid] {key} must be positive, not {value!r}")
    lists = {key: number_list(table, key, path, whole=key.endswith("fingers")) for key in GRID_LISTS}
    counts = {key: whole_number(table, key, path, "grid") for key in GRID_COUNTS}

    # Check every length against the kit's least for its device kind
    for key, kind in GRID_LENGTHS.items():
        values = lists[key] if key in lists else (numbers[key],)
        short = [value for value in values if value < LEAST_LENGTH[kind] - 1e-9]
        if short:
            raise RequirementError(f"{path}: [grid] {key} holds {', '.join(f'{value:g}' for value in short)} um, "
                                   f"below the kit's least length of {LEAST_LENGTH[kind]:g} um for "
                                   f"{KIND_NAMES[kind]}")

    # Miller units as [side in um, unit count] pairs
    miller = table["miller"]
    if not isinstance(miller, list) or not miller:
        raise RequirementError(f"{path}: [grid] miller must be a non-empty list of [side_um, units] pairs")
    pairs = []
    for item in miller:
        if not isinstance(item, list) or len(item) != 2:
            raise RequirementError(f"{path}: [grid] miller holds {item!r}, which is not a [side_um, units] pair")
        side, units = item
        if isinstance(side, bool) or not isinstance(side, (int, float)) or not 0 < side <= MIM_SIDE:
            raise RequirementError(f"{path}: [grid] miller holds a side of {side!r}; a MIM unit is a square of "
                                   f"more than 0 and at most {MIM_SIDE:g} um")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise RequirementError(f"{path}: [grid] miller holds {units!r} units, not a whole number of at least 1")
        pairs.append((float(side), units))
    if len(set(pairs)) != len(pairs):
        raise RequirementError(f"{path}: [grid] miller holds a pair more than once")

    if counts["least_tail_fingers"] > counts["most_tail_fingers"]:
        raise RequirementError(f"{path}: [grid] least_tail_fingers is above most_tail_fingers")
    ibias, finger = numbers["ibias_ua"] / 1e6, numbers["bias_finger_ua"] / 1e6
    if round(ibias / finger) < 1:
        raise RequirementError(f"{path}: [grid] bias_finger_ua is more than twice ibias_ua, so the bias diode "
                               f"has no finger")
    return Grid(ibias, finger, numbers["source_length_um"], tuple(pairs), lists["pair_lengths_um"],
                lists["pair_fingers"], lists["mirror_lengths_um"], lists["mirror_fingers"],
                lists["second_stage_lengths_um"], numbers["nominal_second_stage_length_um"],
                tuple(range(counts["least_tail_fingers"], counts["most_tail_fingers"] + 1)),
                lists["output_fingers"], counts["nominal_output_fingers"], numbers["reference_sink_length_um"])


def amplitude_offsets(table, path, amplitude, full_scale):
    """Offsets of the amplitude set in dB, checked whole."""
    value = table.get("amplitude_offsets_db")
    name = f"{path}: [modulator] amplitude_offsets_db"
    if not isinstance(value, list) or not value:
        raise RequirementError(f"{name} must be a non-empty list of offsets in dB, not {value!r}")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise RequirementError(f"{name} holds {item!r}, which is not a finite number")
    repeated = sorted({item for item in value if value.count(item) > 1})
    if repeated:
        raise RequirementError(f"{name} holds {', '.join(f'{item:g}' for item in repeated)} more than once")
    largest = amplitude * 10 ** (max(value) / 20)
    if not largest < full_scale:
        raise RequirementError(f"{name} takes the amplitude to {largest:.4g} V, which is not below the full scale "
                               f"({full_scale:g} V)")
    return tuple(float(item) for item in value)


def held_figures(data, integrator, path):
    """Figures of the integrator that is not searched, in the sky130 loop's units, and their table. The second
    integrator's op-amp stays at the reference point unless the requirement names its figures."""
    modulator = data["modulator"]
    if integrator in modulator:
        raise RequirementError(f"{path}: [modulator.{integrator}] holds figures of the integrator that is "
                               f"searched; name only the other one's")
    other = next(name for name in INTEGRATORS if name != integrator)
    if other == "second" and other not in modulator:
        return None, None
    name = f"modulator.{other}"
    figures = read_section(data, name, HELD, path)
    for key in HELD:
        if not figures[key] > 0:
            raise RequirementError(f"{path}: [{name}] {key} must be positive, not {figures[key]!r}")
    return figures, name


def read_modulator(data, path):
    modulator = read_section(data, "modulator", ("sample_rate_mhz", "tone_khz", "amplitude_v", "band_khz",
                                                 "full_scale_v", "ki1", "ki2", "kff", "sqndr_min_db"),
                             path, others=("samples", "time_constant", "amplitude_offsets_db"))
    # Slew rate in V/us and GBW in MHz
    reference = read_section(data, "modulator.reference", PARAMETERS, path)
    read_section(data, "modulator.search", (), path,
                 others=("steps_per_decade", "decades", "passes", "order", "integrator"))
    sky130 = read_section(data, "modulator.sky130", ("full_scale_v",), path)
    table = data["modulator"]
    unknown = sorted(key for key, value in table.items() if isinstance(value, dict) and key not in MODULATOR_TABLES)
    if unknown:
        raise RequirementError(f"{path}: unknown table{'s' if len(unknown) > 1 else ''} "
                               f"{', '.join(f'[modulator.{key}]' for key in unknown)}; the loop has a first and a "
                               f"second integrator")
    search = table["search"]
    integrator = search.get("integrator", "first")
    if integrator not in INTEGRATORS:
        raise RequirementError(f"{path}: [modulator.search] integrator must be one of "
                               f"{', '.join(map(repr, INTEGRATORS))}, not {integrator!r}")
    samples = whole_number(table, "samples", path, "modulator")
    time_constant = table.get("time_constant")
    if time_constant not in ("feedback", "lab"):
        raise RequirementError(f"{path}: [modulator] time_constant must be 'feedback' or 'lab', not "
                               f"{time_constant!r}")
    if not modulator["amplitude_v"] > 0:
        raise RequirementError(f"{path}: [modulator] amplitude_v must be positive")
    offsets = amplitude_offsets(table, path, modulator["amplitude_v"], modulator["full_scale_v"])
    for key in PARAMETERS:
        if not reference[key] > 0:
            raise RequirementError(f"{path}: [modulator.reference] {key} must be positive, not {reference[key]!r}")
    if not sky130["full_scale_v"] > 0:
        raise RequirementError(f"{path}: [modulator.sky130] full_scale_v must be positive")
    counts = [whole_number(search, key, path, "modulator.search") for key in ("steps_per_decade", "decades", "passes")]
    order = search.get("order")
    if not isinstance(order, list) or sorted(order) != sorted(PARAMETERS):
        raise RequirementError(f"{path}: [modulator.search] order must name each of {', '.join(PARAMETERS)} once")
    held, held_table = held_figures(data, integrator, path)
    return Modulator(modulator["sample_rate_mhz"], samples, modulator["tone_khz"], modulator["amplitude_v"], offsets,
                     modulator["band_khz"], modulator["full_scale_v"], modulator["ki1"], modulator["ki2"],
                     modulator["kff"], time_constant, modulator["sqndr_min_db"], reference, integrator, *counts,
                     tuple(order), sky130["full_scale_v"], held, held_table)


def read_order(data, path, margins):
    """Margins in the order they are spent and rows in the order they are given up."""
    search = data.get("search")
    if not isinstance(search, dict):
        raise RequirementError(f"{path}: missing [search] table")
    unknown = sorted(set(search) - {"spend", "relax", "steps"})
    if unknown:
        raise RequirementError(f"{path}: [search] has unknown keys {', '.join(unknown)}")
    relax = search.get("relax", [])
    if not isinstance(relax, list) or any(row not in ROWS for row in relax) or len(set(relax)) != len(relax):
        raise RequirementError(f"{path}: [search] relax must list distinct rows of {', '.join(ROWS)}")
    spend = search.get("spend", [])
    if not isinstance(spend, list) or any(key not in margins for key in spend) or len(set(spend)) != len(spend):
        raise RequirementError(f"{path}: [search] spend must list distinct margins of {', '.join(margins)}")
    steps = search.get("steps", 1)
    if isinstance(steps, bool) or not isinstance(steps, int) or not 1 <= steps <= 10:
        raise RequirementError(f"{path}: [search] steps must be a whole number from 1 to 10, not {steps!r}")
    return tuple(relax), tuple(spend), steps


def load_requirement(path=REQUIREMENT):
    """Read and check every table of a requirement, so that a bad field stops a step before it simulates or
    writes anything."""
    path = Path(path)
    data = read_requirement(path)
    unknown = sorted(set(data) - set(SECTIONS))
    if unknown:
        raise RequirementError(f"{path}: unknown tables or keys {', '.join(unknown)}; a requirement holds "
                               f"[{'], ['.join(SECTIONS)}]")

    # Block
    cell = cell_of(data, path)
    block = read_section(data, "block", ("cload_pf",), path)
    kit = data["block"].get("kit")
    if kit != KIT:
        raise RequirementError(f"{path}: [block] kit {kit!r} is not supported; only {KIT!r} is")
    if not block["cload_pf"] > 0:
        raise RequirementError(f"{path}: [block] cload_pf must be positive, not {block['cload_pf']!r}")

    # Margins, headroom and wiring
    margins = read_section(data, "margins", MARGINS, path)
    if margins["supply_current"] >= 1:
        raise RequirementError(f"{path}: [margins] a supply margin of {margins['supply_current']} leaves no current")
    headroom = read_section(data, "headroom", ("margin_v", "step_v"), path)
    wiring = read_section(data, "wiring", WIRING, path)
    relax, spend, steps = read_order(data, path, margins)
    grid = read_grid(data, path)

    # Modulator, and the cell that serves the integrator it searches
    modulator = read_modulator(data, path)
    expected = INTEGRATOR_CELLS[modulator.integrator]
    if cell != expected:
        raise RequirementError(f"{path}: [block] cell {cell!r} is not {expected!r}, the cell that serves the "
                               f"{modulator.integrator} integrator")
    return Requirement(cell, kit, block["cload_pf"] * 1e-12, margins, headroom["margin_v"], headroom["step_v"],
                       {key[:-3]: value * 1e-15 for key, value in wiring.items()}, relax, spend, grid, modulator,
                       path, steps)


def is_committed(path):
    """Whether a requirement is one of requirements/, whose outputs are committed in designs/."""
    return Path(path).resolve().parent == FOLDER.resolve()


def outputs(path, cell=None):
    """Folder of a requirement's least figures, sizing and reports: designs/CELL/ for a requirement of
    requirements/, a folder of its own under build/ for any other."""
    if is_committed(path):
        return ROOT / "designs" / (cell or read_cell(path))
    return BUILD / "requirements" / Path(path).stem


# Offset sigma factors

FACTOR_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FACTOR_GENERATOR = "ansatz-sizer offset-factor"


class FactorError(Exception):
    pass


def factors_path(cell=None):
    """The offset factors of a cell, measured on its committed sizing."""
    return ROOT / "designs" / (cell or default_cell()) / "offset_factors.toml"


def read_factors(path=None):
    """Factor of each process, with the sizing it was measured on."""
    path = Path(path or factors_path())
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise FactorError(f"{path}: no offset factors; run '{FACTOR_GENERATOR}'") from error
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FactorError(f"{path}: not a readable TOML file: {error}") from error
    processes = data.get("process")
    sizing = data.get("sizing")
    if not isinstance(processes, dict) or not isinstance(sizing, dict):
        raise FactorError(f"{path}: needs [sizing] and a [process.NAME] table a process")
    missing = sorted(set(FACTOR_PROCESSES) - set(processes))
    if missing:
        raise FactorError(f"{path}: no factor for process {', '.join(missing)}")
    factors = {}
    for name, entry in processes.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str):
            raise FactorError(f"{path}: process {name}: needs the corner it was measured at")
        for key in ("samples", "measured_sigma_mv", "predicted_sigma_mv", "factor"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise FactorError(f"{path}: process {name}: {key} must be a positive number, not {value!r}")
        if not 0.25 <= entry["factor"] <= 4.0:
            raise FactorError(f"{path}: process {name}: a factor of {entry['factor']} is outside 0.25 to 4")
        factors[name] = float(entry["factor"])
    return factors, sizing, processes


@functools.lru_cache(maxsize=4)
def factors_of(path=None):
    return read_factors(path or factors_path())[0]


def factor_table(path=None):
    """The factors as a report table, with the run that measured them."""
    path = Path(path or factors_path())
    _, sizing, processes = read_factors(path)
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    lines = [f"The random offset is the threshold mismatch of the pair and the mirror, multiplied by a factor "
             f"measured on the schematic by `{FACTOR_GENERATOR}` (`{shown}`), "
             f"each process at one corner, on the sizing with "
             + ", ".join(f"{name} L {values[0]:g} um, {values[2]:g} fingers" for name, values in sizing.items())
             + ":", "", "| Process | Corner | Copies | Measured sigma mV | Predicted sigma mV | Factor |",
             "|---|---|---|---|---|---|"]
    for name in FACTOR_PROCESSES:
        entry = processes[name]
        lines.append(f"| {name} | {entry['corner']} | {entry['samples']} | {entry['measured_sigma_mv']:.3f} | "
                     f"{entry['predicted_sigma_mv']:.3f} | {entry['factor']:.3f} |")
    return "\n".join(lines)
