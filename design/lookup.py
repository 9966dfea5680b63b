# ------------------------------------------------------------------------------
# lookup.py: interpolation in the gm/ID and delay tables
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tables"

COLUMNS = ("length_um", "vgs_v", "vds_v", "current_density_a_per_m", "gm_over_id_per_v",
           "gm_over_gds", "ft_hz", "vdsat_v")
DELAY_COLUMNS = ("corner", "vdd_v", "temp_c", "fall_ps", "rise_ps", "fo4_ps")

# gm per width (S/m) is derived on reading, so a constant-gm bias can be looked up
DERIVED = ("gm_per_width_s_per_m",)

# Stretch of each sweep over which a column can serve as the given variable
RISING  = ("vgs_v", "current_density_a_per_m")
FALLING = ("gm_over_id_per_v",)
PEAKING = ("gm_per_width_s_per_m",)


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Table:
    """One device at one corner: a sweep over VGS for every length and VDS."""

    def __init__(self, path, device, corner, note, sweeps):
        self.path = path
        self.device = device
        self.corner = corner
        self.note = note
        self.sweeps = sweeps
        self.lengths = tuple(sorted({length for length, _ in sweeps}))
        self.drains = tuple(sorted({vds for _, vds in sweeps}))


def _rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise TableError(f"{path} has no note line, column line and data")
    names = [name.strip() for name in lines[1].split(",")]
    missing = [name for name in columns if name not in names]
    if missing or len(set(names)) != len(names):
        raise TableError(f"{path} lacks column(s) {', '.join(missing) or 'with unique names'}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(names):
            raise TableError(f"{path} line {number} has {len(fields)} fields, {len(names)} expected")
        rows.append(dict(zip(names, fields)))
    return lines[0], rows


def read_table(path, device=None, corner=None):
    """Reads one gm/ID table and checks that it is whole and sane."""
    note, rows = _rows(path, COLUMNS)
    words = note.lstrip("#").split()
    if len(words) < 3 or words[1] != "at":
        raise TableError(f"{path}: the note line names no device and corner")
    if (device and words[0] != device) or (corner and words[2] != corner):
        raise TableError(f"{path} holds {words[0]} at {words[2]}, not {device} at {corner}")

    try:
        data = np.array([[float(row[name]) for name in COLUMNS] for row in rows])
    except ValueError as error:
        raise TableError(f"{path} is garbled: {error}") from error
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a value that is not finite")
    positive = [COLUMNS.index(name) for name in COLUMNS if name not in ("vgs_v",)]
    if np.any(data[:, positive] <= 0) or np.any(data[:, COLUMNS.index("vgs_v")] < 0):
        raise TableError(f"{path} holds a negative or zero figure")

    sweeps = {}
    keys = sorted({(row[0], row[2]) for row in data})
    for length, vds in keys:
        points = data[(data[:, 0] == length) & (data[:, 2] == vds)]
        points = points[np.argsort(points[:, 1], kind="stable")]
        if len(points) < 3 or np.any(np.diff(points[:, 1]) <= 0):
            raise TableError(f"{path}: L {length} um VDS {vds} V has fewer than three "
                             "points or a repeated VGS")
        sweep = {name: points[:, index] for index, name in enumerate(COLUMNS)}
        sweep["gm_per_width_s_per_m"] = (sweep["gm_over_id_per_v"]
                                         * sweep["current_density_a_per_m"])
        sweeps[(float(length), float(vds))] = sweep

    table = Table(Path(path), words[0], words[2], note, sweeps)
    if len(keys) != len(table.lengths) * len(table.drains):
        raise TableError(f"{path} does not hold every VDS at every length")
    return table


_CACHE = {}


def table(device, corner, folder=None):
    """The table of DEVICE at CORNER from FOLDER (build/tables by default)."""
    path = Path(folder or FOLDER) / f"{device}_{corner}.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing (make tables)")
    stat = path.stat()
    stamp = (stat.st_mtime_ns, stat.st_size)
    key = str(path.absolute())
    if key not in _CACHE or _CACHE[key][0] != stamp:
        _CACHE[key] = (stamp, read_table(path, device, corner))
    return _CACHE[key][1]


def read_delays(path):
    """FO4 delays in seconds by corner."""
    note, rows = _rows(path, DELAY_COLUMNS)
    delays = {}
    for row in rows:
        try:
            value = float(row["fo4_ps"]) * 1e-12
        except ValueError as error:
            raise TableError(f"{path} is garbled: {error}") from error
        if not (math.isfinite(value) and value > 0) or row["corner"] in delays:
            raise TableError(f"{path}: corner {row['corner']} is repeated or not a delay")
        delays[row["corner"]] = value
    return delays


def fo4_delay(corner, folder=None):
    delays = read_delays(Path(folder or FOLDER) / "delays.csv")
    if corner not in delays:
        raise TableError(f"no FO4 delay at corner {corner}")
    return delays[corner]


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def _branch(sweep, given, path):
    """Indices over which GIVEN rises or falls strictly, so that it can be inverted."""
    x = sweep[given]
    if given in RISING:
        index = np.arange(len(x))
    elif given in FALLING:
        index = np.arange(int(np.argmax(x)), len(x))
    elif given in PEAKING:
        index = np.arange(0, int(np.argmax(x)) + 1)
    else:
        raise TableError(f"{given} cannot be used to look up a point")
    step = np.diff(x[index])
    if len(index) < 2 or not (np.all(step > 0) or np.all(step < 0)):
        raise TableError(f"{path}: {given} is not monotonic over its sweep")
    return index


def _on_sweep(sweep, column, given, value, path):
    if column not in sweep:
        raise TableError(f"no column {column}")
    index = _branch(sweep, given, path)
    x, y = sweep[given][index], sweep[column][index]
    if x[0] > x[-1]:
        x, y = x[::-1], y[::-1]
    if not x[0] <= value <= x[-1]:
        raise TableError(f"{given} = {value:.6g} is outside the table "
                         f"({x[0]:.6g} to {x[-1]:.6g})")
    return float(np.interp(value, x, y))


def _bracket(grid, value, name):
    for point in grid:
        if math.isclose(value, point, rel_tol=1e-9, abs_tol=1e-12):
            return [(point, 1.0)]
    if not grid[0] < value < grid[-1]:
        raise TableError(f"{name} {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
    upper = next(index for index, point in enumerate(grid) if point > value)
    low, high = grid[upper - 1], grid[upper]
    return [(low, (high - value) / (high - low)), (high, (value - low) / (high - low))]


def value_at(device, corner, length, column, given, value, vds=None, folder=None):
    """COLUMN where GIVEN equals VALUE, for LENGTH (um) and VDS (V, the vdd/2 sweep by
    default). Between lengths the figure follows a power law, between VDS a line."""
    data = table(device, corner, folder)
    vds = data.drains[-1] if vds is None else vds
    lengths = _bracket(data.lengths, length, "length")
    drains = _bracket(data.drains, vds, "VDS")

    by_length = []
    for point, _ in lengths:
        figure = sum(weight * _on_sweep(data.sweeps[(point, drain)], column, given, value,
                                        data.path)
                     for drain, weight in drains)
        by_length.append(figure)
    if len(by_length) == 1:
        return by_length[0]

    (low, _), (high, _) = lengths
    if min(by_length) <= 0:
        share = (length - low) / (high - low)
        return by_length[0] + share * (by_length[1] - by_length[0])
    slope = math.log(by_length[1] / by_length[0]) / math.log(high / low)
    return by_length[0] * (length / low) ** slope


def current_density_at(device, corner, length, gm_over_id, vds=None, folder=None):
    """Drain current per width (A/m, equal to uA/um) at GM_OVER_ID (1/V)."""
    return value_at(device, corner, length, "current_density_a_per_m", "gm_over_id_per_v",
                    gm_over_id, vds, folder)


def width_for(device, corner, length, current, gm_over_id, vds=None, folder=None):
    """Width (um) that carries CURRENT (A) at GM_OVER_ID (1/V)."""
    if not current > 0:
        raise TableError(f"current {current} must be positive")
    return current / current_density_at(device, corner, length, gm_over_id, vds, folder) * 1e6


def gm_over_id_at(device, corner, length, current_density, vds=None, folder=None):
    """gm/ID (1/V) at a drain current per width (A/m), as for a fixed width at another corner."""
    return value_at(device, corner, length, "gm_over_id_per_v", "current_density_a_per_m",
                    current_density, vds, folder)


def ft_at(device, corner, length, gm_over_id, vds=None, folder=None):
    """Transit frequency gm/(2 pi Cgg) in Hz at GM_OVER_ID."""
    return value_at(device, corner, length, "ft_hz", "gm_over_id_per_v", gm_over_id, vds, folder)


def gain_at(device, corner, length, gm_over_id, vds=None, folder=None):
    """Intrinsic gain gm/gds at GM_OVER_ID."""
    return value_at(device, corner, length, "gm_over_gds", "gm_over_id_per_v", gm_over_id,
                    vds, folder)


def vgs_at(device, corner, length, gm_over_id, vds=None, folder=None):
    """Gate-source voltage (magnitude) at GM_OVER_ID."""
    return value_at(device, corner, length, "vgs_v", "gm_over_id_per_v", gm_over_id, vds, folder)


def vdsat_at(device, corner, length, gm_over_id, vds=None, folder=None):
    """Saturation voltage (magnitude) at GM_OVER_ID."""
    return value_at(device, corner, length, "vdsat_v", "gm_over_id_per_v", gm_over_id,
                    vds, folder)


def worst(figures, highest=True):
    """The corner and figure of the highest (or lowest) of FIGURES, a dict by corner."""
    if not figures:
        raise TableError("no figures to pick from")
    for corner, figure in figures.items():
        if figure is None or not math.isfinite(figure):
            raise TableError(f"figure at {corner} is {figure}")
    pick = max if highest else min
    corner = pick(figures, key=figures.get)
    return corner, figures[corner]
