"""Corners, history and index grids of the characterisation, read from the project's files."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..spice.session import Corner

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "nudgebody.toml"
GRID = ROOT / "lib" / "grid.toml"

# COUNTS
SLEWS = {"tt_027C_0v30": 5, "ss_027C_0v30": 6, "tt_027C_0v50": 5}
LOADS = 5
CENTRE = (2, 2)                 # grid point of the Verilog delays, 20 us and 5 fF at SS
WINDOW_STEPS = 50               # time step cap: the history window over this many steps
BISECTION_STEPS = 8


class SetupError(ValueError):
    pass


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SetupError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None


def configuration(path=CONFIG):
    """The sign-off configuration with its include folded in."""
    config = _read(path)
    merged = {"corner": [], "library": {}}
    if "include" in config:
        base = _read(Path(path).parent.parent / config["include"])
        merged["corner"] += base.get("corner", [])
    corners = {}
    for corner in merged["corner"] + config.get("corner", []):
        corners.setdefault(corner["name"], {}).update(corner)
    merged["corner"] = list(corners.values())
    merged["library"] = config.get("library", {})
    merged["spice"] = config.get("spice", {})
    return merged


def corners(path=CONFIG):
    found = []
    for entry in configuration(path)["corner"]:
        missing = {"name", "process", "vdd", "temp"} - set(entry)
        if missing:
            raise SetupError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(sorted(missing))}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise SetupError(f"{path}: no corner")
    return found


def history_ns(path=CONFIG):
    """H: every arc holds its inputs and outputs this long before its edge, as signoff's step_ns."""
    value = configuration(path)["library"].get("step_ns")
    if not isinstance(value, (int, float)) or value <= 0:
        raise SetupError(f"{path}: [library] step_ns must be a positive number of ns")
    return float(value)


def spice_options(path=CONFIG):
    """The [spice] options of sign-off, so that our runs and its re-simulation agree."""
    options = configuration(path)["spice"].get("options")
    if not options or "gmin" not in options:
        raise SetupError(f"{path}: [spice] options must set gmin")
    return options


def library_cells(path=CONFIG):
    cells = configuration(path)["library"].get("cells")
    if not cells:
        raise SetupError(f"{path}: [library] cells is empty")
    return list(cells)


@dataclass
class Grid:
    slews_ns: list
    loads_ff: list

    def search_points(self):
        """The centre and the four corners, at which side states are compared."""
        slew, load = len(self.slews_ns) - 1, len(self.loads_ff) - 1
        return [CENTRE, (0, 0), (0, load), (slew, 0), (slew, load)]

    def constraint_slews(self):
        """Slew grid points of the setup and hold tables."""
        return (0, len(self.slews_ns) - 1)


def grids(path=GRID, slew_counts=SLEWS):
    data = _read(path)
    found = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise SetupError(f"{path}: {name} is not a table")
        if name not in slew_counts:
            raise SetupError(f"{path}: no slew count is set for {name}")
        slews, loads = entry.get("slews_ns"), entry.get("loads_ff")
        for label, values, count in (("slews_ns", slews, slew_counts[name]), ("loads_ff", loads, LOADS)):
            if not isinstance(values, list) or len(values) != count:
                raise SetupError(f"{path}: {name}.{label} must hold {count} values")
            if any(not isinstance(v, (int, float)) or v <= 0 for v in values):
                raise SetupError(f"{path}: {name}.{label} must be positive numbers")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise SetupError(f"{path}: {name}.{label} must rise")
        found[name] = Grid([float(v) for v in slews], [float(v) for v in loads])
    return found
