#!/usr/bin/env python3
# Hybrid model check

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rsm_check as rsm
from rsm_check import FACTORS, ExportError

LIMIT_KEYS = ("check_relative", "unseen_pct", "unseen_floor_w")
SIDES = ("minus", "plus")
LEVELS = {"minus": (-1.0, -0.75, -0.5, -0.25), "plus": (0.25, 0.5, 0.75, 1.0)}
POINTS = 24
CROSS = slice(1 + 2 * len(FACTORS), None)

AXIAL_COLUMNS = ("cell", "state", "factor", "x", "ln_p")
PIECEWISE_COLUMNS = ("cell", "state", "factor", "side", "linear", "quadratic")
CORRELATION_COLUMNS = ("cell", "state", "correlation")
UNSEEN_COLUMNS = (("cell", "state", "draw", "point") + tuple(f"x{i}" for i in FACTORS)
                  + ("direct", "hybrid", "surface", "passed"))
GATE_COLUMNS = ("cell", "state", "passed", "listed")
DRAW_COLUMNS = ("draw", "seed", "kind", "points")
KINDS = ("seeded", "fixed")

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
PENDING_PREFIX = "spec:part3:hybrid:"
PENDING_KEY = re.compile(r"([^/\s]+)/([0-9]+)/([^/\s]+)")
LATTICE = (-1.0, 0.0, 1.0)

FIXED = Path(__file__).resolve().parents[1] / "tests" / "cases" / "unseen_points.tcl"
FIXED_LINE = re.compile(r"(\S+)\s+\{([^{}]*)\}")
FIXED_LABEL = re.compile(r"seed([1-9][0-9]*)_unseen_(0|[1-9][0-9]*)")
SEED = re.compile(r"[1-9][0-9]*")
CODED = re.compile(r"-?[0-9]+(\.[0-9]{1,4})?")


@dataclass
class Limits:
    relative: float
    pct: float
    floor: float


@dataclass
class Draw:
    name: str
    seed: int
    kind: str
    line: int


@dataclass
class Fixed:
    path: str
    points: dict
    seeds: dict


@dataclass
class Case:
    state: rsm.State
    axial: dict
    pieces: np.ndarray
    correlation: float
    points: np.ndarray
    direct: np.ndarray
    hybrid: np.ndarray
    surface: np.ndarray
    passed: bool
    listed: bool
    rows: list
    flags: np.ndarray


@dataclass
class Outcome:
    failures: list
    ratio: float
    hybrid: float
    surface: float
    correlation: float
    misses: bool
    listed: bool
    draws: dict


# Reading

def read_limit_values(path, keys):
    """Each named limit of the limits file, which must be a positive number."""
    found = {}
    for number, raw in enumerate(rsm.read_text(path).splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if fields[0] in keys:
            found[fields[0]] = number, fields[1] if len(fields) > 1 else ""

    limits = {}
    for key in keys:
        if key not in found:
            raise ExportError(path, 0, f"limit {key} is missing")
        line, value = found[key]
        limits[key] = rsm.positive(value.removeprefix("{").removesuffix("}").strip())
        if limits[key] is None:
            raise ExportError(path, line, f"{key} is not a positive number: {value!r}")
    return limits


def read_limits(path=rsm.LIMITS):
    limits = read_limit_values(path, LIMIT_KEYS)
    return Limits(*(limits[key] for key in LIMIT_KEYS))


def label_of(key):
    return f"{key[0]} state {key[1]}"


def factor_of(path, line, row, low=1):
    factor = rsm.integer(path, line, row, "factor")
    if factor < low or factor > FACTORS[-1]:
        raise ExportError(path, line, f"factor {factor} is outside {low} to {FACTORS[-1]}")
    return factor


def flag(path, line, row, column):
    if row[column] not in ("0", "1"):
        raise ExportError(path, line, f"{column} must be 0 or 1, not {row[column]!r}")
    return row[column] == "1"


def read_axial(path, names, inert):
    states = {}
    for line, row in rsm.read_table(path, AXIAL_COLUMNS):
        key = rsm.key_of(path, line, row)
        label = label_of(key)
        factor = factor_of(path, line, row, low=0)
        x = rsm.number(path, line, row, "x")
        ln_p = rsm.number(path, line, row, "ln_p")

        # Place the row on the centre or on an axial level
        if factor == 0:
            if x != 0.0:
                raise ExportError(path, line, f"{label} has its centre row at x = {x:g}, not 0")
            where = "centre row"
        else:
            name = f"x{factor} ({names[factor]})"
            if inert[factor - 1]:
                raise ExportError(path, line, f"{label} has a row for inert factor {name}")
            if x not in LEVELS["minus"] + LEVELS["plus"]:
                raise ExportError(path, line,
                                  f"{label} has {name} at x = {x!r}, off the axial levels")
            where = f"{name} run at x = {x:g}"

        _, runs = states.setdefault(key, (line, {}))
        if (factor, x) in runs:
            raise ExportError(path, line, f"{label} has its {where} twice")
        runs[factor, x] = ln_p

    # Require the centre and every level of each active factor
    for key, (line, runs) in states.items():
        if (0, 0.0) not in runs:
            raise ExportError(path, line, f"{label_of(key)} has no centre row")
        for index in FACTORS:
            if inert[index - 1]:
                continue
            for side in SIDES:
                for x in LEVELS[side]:
                    if (index, x) not in runs:
                        raise ExportError(path, line, f"{label_of(key)} has no {side} run of "
                                          f"x{index} ({names[index]}) at x = {x:g}")
    return states


def read_piecewise(path):
    states = {}
    for line, row in rsm.read_table(path, PIECEWISE_COLUMNS):
        key = rsm.key_of(path, line, row)
        factor = factor_of(path, line, row)
        side = row["side"]
        if side not in SIDES:
            raise ExportError(path, line, f"side must be minus or plus, not {side!r}")
        values = (rsm.number(path, line, row, "linear"),
                  rsm.number(path, line, row, "quadratic"))
        _, entries = states.setdefault(key, (line, {}))
        if (factor, side) in entries:
            raise ExportError(path, line, f"{label_of(key)} has its {side} row for x{factor} twice")
        entries[factor, side] = values

    # Lay out factor, side, then linear and quadratic
    vectors = {}
    for key, (line, entries) in states.items():
        missing = [(index, side) for index in FACTORS for side in SIDES
                   if (index, side) not in entries]
        if missing:
            index, side = missing[0]
            raise ExportError(path, line, f"{label_of(key)} has no {side} row for x{index}")
        vectors[key] = line, np.array([entries[index, side][term] for index in FACTORS
                                       for side in SIDES for term in (0, 1)])
    return vectors


def read_single(path, columns, parse):
    states = {}
    for line, row in rsm.read_table(path, columns):
        key = rsm.key_of(path, line, row)
        if key in states:
            raise ExportError(path, line, f"{label_of(key)} is given twice")
        states[key] = line, parse(path, line, row)
    return states


def read_draws(path):
    """The draws of the export, the seeded one first and then the fixed ones in file order."""
    draws = {}
    seeded = None
    for line, row in rsm.read_table(path, DRAW_COLUMNS):
        seed = row["seed"]
        if not SEED.fullmatch(seed):
            raise ExportError(path, line, f"seed must be a positive integer, not {seed!r}")
        name = row["draw"]
        if name != f"seed{seed}":
            raise ExportError(path, line, f"draw {name!r} of seed {seed} is not named seed{seed}")
        if row["kind"] not in KINDS:
            raise ExportError(path, line, f"kind must be seeded or fixed, not {row['kind']!r}")
        points = rsm.integer(path, line, row, "points")
        if points != POINTS:
            raise ExportError(path, line, f"draw {name} has {points} points, not {POINTS}")
        if name in draws:
            raise ExportError(path, line, f"draw {name} is given twice")
        if row["kind"] == "seeded" and seeded is not None:
            raise ExportError(path, line, f"{name} is a second seeded draw, after "
                              f"{seeded.name} on line {seeded.line}")

        draws[name] = Draw(name, int(seed), row["kind"], line)
        if row["kind"] == "seeded":
            seeded = draws[name]

    if seeded is None:
        raise ExportError(path, 0, "has no seeded draw")
    return [seeded] + [draw for draw in draws.values() if draw is not seeded]


def read_fixed(path, names):
    """Line and coded point of each fixed unseen point, keyed by draw and index."""
    indices = {name: index for index, name in names.items()}
    points = {}
    seeds = {}
    for number, raw in enumerate(rsm.read_text(path).splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = FIXED_LINE.fullmatch(line)
        if match is None:
            raise ExportError(path, number, "is not LABEL {FACTOR CODED ...}")
        label, body = match.groups()
        found = FIXED_LABEL.fullmatch(label)
        if found is None:
            raise ExportError(path, number, f"label {label} is not seed<SEED>_unseen_<INDEX>")
        draw, index = f"seed{found[1]}", int(found[2])
        if index >= POINTS:
            raise ExportError(path, number, f"{label} has index {index}, outside 0 to {POINTS - 1}")
        if (draw, index) in points:
            raise ExportError(path, number, f"{label} is given twice")

        # Place each named factor and leave the others at 0
        fields = body.split()
        if len(fields) % 2:
            raise ExportError(path, number, f"{label} has a factor without a coded value")
        point = [0.0] * len(FACTORS)
        given = set()
        for name, coded in zip(fields[::2], fields[1::2]):
            if name not in indices:
                raise ExportError(path, number, f"{label} names {name}, which is not a factor "
                                  "of the response-surface export")
            if name in given:
                raise ExportError(path, number, f"{label} gives {name} twice")
            if CODED.fullmatch(coded) is None or abs(float(coded)) > 1.0:
                raise ExportError(path, number, f"{label} has {name} at {coded!r}, not a coded "
                                  "value in -1 to 1 with at most four decimals")
            given.add(name)
            point[indices[name] - 1] = float(coded)

        points[draw, index] = number, tuple(point)
        seeds.setdefault(draw, number)

    # Require every index of each seed
    for draw, first in seeds.items():
        missing = [index for index in range(POINTS) if (draw, index) not in points]
        if missing:
            raise ExportError(path, first, f"{draw} has no point {missing[0]} "
                              f"({draw}_unseen_{missing[0]})")
    return Fixed(str(path), points, seeds)


def read_unseen(path, draws):
    known = {draw.name for draw in draws}
    states = {}
    for line, row in rsm.read_table(path, UNSEEN_COLUMNS):
        key = rsm.key_of(path, line, row)
        draw = row["draw"]
        if draw not in known:
            if not draw.startswith("seed") or SEED.fullmatch(draw[4:]) is None:
                raise ExportError(path, line, f"draw must be seed<SEED>, not {draw!r}")
            raise ExportError(path, line, f"draw {draw} is not in draws.csv")
        point = rsm.integer(path, line, row, "point")
        if point < 0 or point >= POINTS:
            raise ExportError(path, line, f"point {point} is outside 0 to {POINTS - 1}")
        values = [rsm.number(path, line, row, f"x{index}") for index in FACTORS]
        for index, x in zip(FACTORS, values):
            if abs(x) > 1.0:
                raise ExportError(path, line, f"x{index} is {x:g}, outside -1 to 1")
        if rsm.positive(row["direct"]) is None:
            raise ExportError(path, line, f"direct is not a positive number: {row['direct']!r}")
        values += [rsm.number(path, line, row, column)
                   for column in ("direct", "hybrid", "surface")]
        passed = flag(path, line, row, "passed")

        _, rows = states.setdefault(key, (line, {}))
        if (draw, point) in rows:
            raise ExportError(path, line, f"{label_of(key)} has point {point} of {draw} twice")
        rows[draw, point] = values, passed

    # Require every point of every draw, in draw order
    order = [(draw.name, point) for draw in draws for point in range(POINTS)]
    tables = {}
    for key, (line, rows) in states.items():
        missing = [entry for entry in order if entry not in rows]
        if missing:
            draw, point = missing[0]
            raise ExportError(path, line, f"{label_of(key)} has no point {point} of {draw}")
        tables[key] = line, (order, np.array([rows[entry][0] for entry in order]),
                             np.array([rows[entry][1] for entry in order]))
    return tables


def read_pending_rows(path, corner, prefix, need_reason=False):
    """Line and reason of each (cell, state) that the pending list leaves out at the
    corner under the prefix; with need_reason a row without a reason is refused."""
    listed = {}
    for number, raw in enumerate(rsm.read_text(path).splitlines(), 1):
        fields = raw.split(None, 1)
        if not fields or not fields[0].startswith(prefix):
            continue
        key = fields[0]
        reason = fields[1].strip() if len(fields) > 1 else ""
        match = PENDING_KEY.fullmatch(key.removeprefix(prefix))
        if match is None:
            raise ExportError(path, number, f"{key} is not {prefix}CELL/STATE/CORNER "
                              "with a decimal state index")
        cell, state, row_corner = match.groups()
        if row_corner != corner:
            continue
        if need_reason and not reason:
            raise ExportError(path, number, f"{key} gives no reason")
        if (cell, int(state)) in listed:
            raise ExportError(path, number, f"{key} is listed twice")
        listed[cell, int(state)] = number, reason
    return listed


def read_pending(path, corner):
    """Line of each (cell, state) that the pending list leaves out at the corner."""
    return {key: number for key, (number, _) in
            read_pending_rows(path, corner, PENDING_PREFIX).items()}


def match_states(path, found, states, runs_path):
    for key, (line, _) in found.items():
        if key not in states:
            raise ExportError(path, line,
                              f"{label_of(key)} is not in the response-surface export")
    for key, state in states.items():
        if key not in found:
            raise ExportError(runs_path, state.line, f"{state.label} has no rows in {path}")


def read_hybrid_draws(folder, rsm_folder, export):
    """The draws, seeded first, and the case of every state."""
    folder = Path(folder)
    paths = {name: folder / f"{name}.csv"
             for name in ("axial", "piecewise", "correlation", "unseen", "gate")}
    draws = read_draws(folder / "draws.csv")
    axial = read_axial(paths["axial"], export.names, export.inert)
    pieces = read_piecewise(paths["piecewise"])
    correlation = read_single(paths["correlation"], CORRELATION_COLUMNS,
                              lambda path, line, row: rsm.number(path, line, row, "correlation"))
    unseen = read_unseen(paths["unseen"], draws)
    gate = read_single(paths["gate"], GATE_COLUMNS,
                       lambda path, line, row: (flag(path, line, row, "passed"),
                                                flag(path, line, row, "listed")))

    # Hold every file to the states of the response surface
    states = {(state.cell, state.state): state for state in export.states}
    runs_path = Path(rsm_folder) / "runs.csv"
    for path, found in zip(paths.values(), (axial, pieces, correlation, unseen, gate)):
        match_states(path, found, states, runs_path)

    cases = []
    for key, state in states.items():
        rows, table, flags = unseen[key][1]
        passed, listed = gate[key][1]
        cases.append(Case(state, axial[key][1], pieces[key][1], correlation[key][1],
                          table[:, :6], table[:, 6], table[:, 7], table[:, 8], passed, listed,
                          rows, flags))
    return draws, cases


def read_hybrid(folder, rsm_folder, export):
    return read_hybrid_draws(folder, rsm_folder, export)[1]


# Model

def fit_side(levels, ln_p, centre):
    levels = np.asarray(levels, dtype=float)
    matrix = np.column_stack([levels, levels ** 2])
    return np.linalg.lstsq(matrix, np.asarray(ln_p, dtype=float) - centre, rcond=None)[0]


def refit(axial, inert):
    """Centre ln P and the (factor, side, linear/quadratic) coefficients."""
    centre = axial[0, 0.0]
    pieces = np.zeros((len(FACTORS), len(SIDES), 2))
    for index in FACTORS:
        if inert[index - 1]:
            continue
        for position, side in enumerate(SIDES):
            ln_p = [axial[index, x] for x in LEVELS[side]]
            pieces[index - 1, position] = fit_side(LEVELS[side], ln_p, centre)
    return centre, pieces


def surface_of(case, inert):
    """A state's response-surface coefficients, refitted from its design runs."""
    return rsm.fit(case.state.points, case.state.ln_p, inert)[0]


def model_of(case, inert, surface=None):
    """Centre, pieces and cross terms of a state's hybrid model, refitted from its exports."""
    if surface is None:
        surface = surface_of(case, inert)
    centre, pieces = refit(case.axial, inert)
    return centre, pieces, surface[CROSS]


def hybrid_ln_p(centre, pieces, cross, points):
    points = np.atleast_2d(np.asarray(points, dtype=float))
    side = (points > 0.0).astype(int)
    factor = np.arange(len(FACTORS))
    linear = pieces[factor, side, 0]
    quadratic = pieces[factor, side, 1]
    pairs = rsm.model_matrix(points)[:, CROSS] @ np.asarray(cross, dtype=float)
    return centre + np.sum(linear * points + quadratic * points ** 2, axis=1) + pairs


def hybrid_power(centre, pieces, cross, points):
    with np.errstate(over="ignore"):
        return np.exp(hybrid_ln_p(centre, pieces, cross, points))


def fitted_place(point, inert):
    """Where the fits have seen the point on its active coordinates, or None."""
    active = [x for x, flat in zip(point, inert) if not flat]
    if all(x in LATTICE for x in active):
        return "the face-centred lattice"
    moved = [x for x in active if x != 0.0]
    if len(moved) == 1 and abs(moved[0]) in LEVELS["plus"]:
        return "an axial run"
    return None


def pearson(a, b):
    a = np.asarray(a, dtype=float) - np.mean(a)
    b = np.asarray(b, dtype=float) - np.mean(b)
    return float(a @ b / math.sqrt((a @ a) * (b @ b)))


# Comparison

def relative_worst(values, reference):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    reference = np.atleast_1d(np.asarray(reference, dtype=float))
    with np.errstate(divide="ignore", invalid="ignore"):
        relative = np.abs(values - reference) / np.abs(reference)

    # Rank an overflow or a zero reference as worst, but equal values as none
    relative = np.where(np.isnan(relative), math.inf, relative)
    relative = np.where(values == reference, 0.0, relative)
    position = int(np.argmax(relative))
    return position, float(relative[position])


def values_agree(values, reference, limit):
    values = np.asarray(values, dtype=float)
    reference = np.asarray(reference, dtype=float)
    with np.errstate(invalid="ignore"):
        return bool(np.all(np.abs(values - reference) <= limit * np.abs(reference)))


def point_allowed(direct, pct, floor):
    return np.maximum(pct / 100.0 * np.asarray(direct, dtype=float), floor)


def points_pass(hybrid, direct, pct, floor):
    error = np.abs(np.asarray(hybrid, dtype=float) - np.asarray(direct, dtype=float))
    return error <= point_allowed(direct, pct, floor)


def state_passes(hybrid, direct, pct, floor):
    return bool(np.all(points_pass(hybrid, direct, pct, floor)))


def worst_point(hybrid, direct, pct, floor):
    """Position, error and allowed error of the point nearest to or furthest past its bound."""
    error = np.abs(np.asarray(hybrid, dtype=float) - np.asarray(direct, dtype=float))
    allowed = point_allowed(direct, pct, floor)
    position = int(np.argmax(error / allowed))
    return position, float(error[position]), float(allowed[position])


def compare_points(failures, label, model, tcl, python, rows, limit):
    position, relative = relative_worst(tcl, python)
    if not values_agree(tcl, python, limit):
        draw, number = rows[position]
        failures.append(f"{label}: {model} prediction at unseen point {number} of {draw} is "
                        f"{tcl[position]:.9e} W from Tcl and {python[position]:.9e} W from Python, "
                        f"{relative:.3e} apart")
    return relative


def check_points(failures, label, points, rows, inert):
    first = {}
    for (draw, number), point in zip(rows, points):
        place = fitted_place(point, inert)
        if place is not None:
            failures.append(f"{label}: unseen point {number} of {draw} lies on {place} in the "
                            "active factors, where the fits have seen it")
        coordinates = tuple(point)
        if coordinates in first:
            earlier, position = first[coordinates]
            failures.append(f"{label}: unseen point {number} of {draw} repeats point "
                            f"{position} of {earlier}")
        first.setdefault(coordinates, (draw, number))


def check_fixed(failures, label, rows, points, fixed):
    for (draw, number), point in zip(rows, points):
        if (draw, number) not in fixed.points:
            continue
        line, expected = fixed.points[draw, number]

        # Compare exactly, because the stage runs each fixed point as the file writes it
        moved = [index for index in range(len(FACTORS)) if point[index] != expected[index]]
        if not moved:
            continue
        index = moved[0]
        more = ""
        if len(moved) > 1:
            more = (f", and {len(moved) - 1} more coordinate"
                    f"{' differs' if len(moved) == 2 else 's differ'}")
        failures.append(f"{label}: point {number} of {draw} has x{index + 1} at "
                        f"{float(point[index])!r}, where {fixed.path}:{line} puts "
                        f"{draw}_unseen_{number} at {expected[index]!r}{more}")


def check_draws(draws, path, fixed):
    """Fixed draws of the export that the file lacks, and draws of the file that the export
    lacks. The seeded draw stands for a draw of the file with its own seed."""
    names = {draw.name for draw in draws}
    failures = [f"{path}:{draw.line}: fixed draw {draw.name} is not in {fixed.path}"
                for draw in draws if draw.kind == "fixed" and draw.name not in fixed.seeds]
    failures += [f"{fixed.path}:{line}: draw {name} is not in {path}"
                 for name, line in fixed.seeds.items() if name not in names]
    return failures


def check_pending(path, listed, cases):
    """Listed states of an exported cell that the export does not hold."""
    exported = {(case.state.cell, case.state.state) for case in cases}
    cells = {cell for cell, _ in exported}
    return [f"{path}:{line}: lists {cell} state {state}, which is not in the export"
            for (cell, state), line in listed.items()
            if cell in cells and (cell, state) not in exported]


def check_state(case, inert, limits, listed=None, pending="the pending list", fixed=None):
    failures = []
    state = case.state
    label = state.label
    surface = surface_of(case, inert)
    centre, pieces, cross = model_of(case, inert, surface)

    # Hold the gate's listed flag to the pending list
    if listed is None:
        listed = case.listed
    elif listed != case.listed:
        failures.append(f"{label}: gate.csv says listed {int(case.listed)}, "
                        f"{pending} says {int(listed)}")

    # Refuse points that the fits have seen
    check_points(failures, label, case.points, case.rows, inert)

    # Hold the points to the fixed draws
    if fixed is not None:
        check_fixed(failures, label, case.rows, case.points, fixed)

    # Hold the inert entries to zero
    tcl = case.pieces.reshape(pieces.shape)
    for index, side, term in zip(*np.nonzero(tcl)):
        if inert[index]:
            failures.append(f"{label}: inert x{index + 1} {SIDES[side]} "
                            f"{('linear', 'quadratic')[term]} term is "
                            f"{tcl[index, side, term]:.6g} in the Tcl fit, not 0")

    # Compare piece-wise coefficients
    python = pieces.reshape(-1)
    ratio = rsm.norm_ratio(case.pieces, python)
    if not rsm.coefficients_agree(case.pieces, python, limits.relative):
        failures.append(f"{label}: piece-wise norm ratio {ratio:.3e} exceeds {limits.relative:g}")

    # Compare predictions at the unseen points
    hybrid = hybrid_power(centre, pieces, cross, case.points)
    hybrid_relative = compare_points(failures, label, "hybrid", case.hybrid, hybrid,
                                     case.rows, limits.relative)
    surface_relative = compare_points(failures, label, "surface", case.surface,
                                      rsm.predict(surface, case.points), case.rows,
                                      limits.relative)

    # Compare the correlation over the design runs
    correlation = pearson(hybrid_power(centre, pieces, cross, state.points), np.exp(state.ln_p))
    _, correlation_relative = relative_worst(case.correlation, correlation)
    if not values_agree(case.correlation, correlation, limits.relative):
        failures.append(f"{label}: correlation is {case.correlation:.12f} from Tcl and "
                        f"{correlation:.12f} from Python, {correlation_relative:.3e} apart")

    # Judge every point and hold the flags of unseen.csv to it
    meets = points_pass(hybrid, case.direct, limits.pct, limits.floor)
    error = np.abs(hybrid - case.direct)
    allowed = point_allowed(case.direct, limits.pct, limits.floor)
    for position in np.flatnonzero(meets != case.flags):
        draw, number = case.rows[position]
        failures.append(f"{label}: Tcl says point {number} of {draw} "
                        f"{'passes' if case.flags[position] else 'misses'}, the check says it "
                        f"{'passes' if meets[position] else 'misses'}, hybrid "
                        f"{hybrid[position]:.6e} W against direct {case.direct[position]:.6e} W, "
                        f"error {error[position]:.3e} W where {allowed[position]:.3e} W is allowed")
    draws = {}
    for (draw, _), meet in zip(case.rows, meets):
        draws[draw] = draws.get(draw, 0) + int(not meet)

    # Apply the unseen-point gate over every draw
    passes = bool(np.all(meets))
    if passes != case.passed:
        failures.append(f"{label}: Tcl says the state {'passes' if case.passed else 'misses'} "
                        f"the unseen-point bound, the check says it "
                        f"{'passes' if passes else 'misses'}")
    if not passes and not listed:
        position, worst, bound = worst_point(hybrid, case.direct, limits.pct, limits.floor)
        draw, number = case.rows[position]
        failures.append(f"{label}: kept state misses the unseen-point bound at point {number} "
                        f"of {draw}, hybrid {hybrid[position]:.6e} W against direct "
                        f"{case.direct[position]:.6e} W, error {worst:.3e} W "
                        f"where {bound:.3e} W is allowed")
    if passes and listed:
        failures.append(f"{label}: listed as left out but meets the unseen-point bound")

    return Outcome(failures, ratio, hybrid_relative, surface_relative, correlation_relative,
                   not passes, listed, draws)


def draw_misses(outcomes):
    totals = {}
    for outcome in outcomes:
        for draw, count in outcome.draws.items():
            totals[draw] = totals.get(draw, 0) + (count > 0)
    return "states that miss at " + ", ".join(f"{draw} {count}" for draw, count in totals.items())


def misses_text(outcomes):
    misses = sum(outcome.misses for outcome in outcomes)
    listed = sum(outcome.misses and outcome.listed for outcome in outcomes)
    if misses == 0:
        return "every state meets the unseen-point bound"
    verb = "misses" if misses == 1 else "miss"
    share = "listed" if listed == misses else f"{listed} listed"
    return f"{misses} state{'s' * (misses > 1)} {verb} the unseen-point bound ({share})"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Refit the hybrid model of one corner and hold the Tcl export against it.")
    parser.add_argument("rsm_folder", help="folder with the response-surface export")
    parser.add_argument("hybrid_folder", help="folder with axial.csv, piecewise.csv, "
                        "correlation.csv, draws.csv, unseen.csv and gate.csv")
    parser.add_argument("--limits", default=rsm.LIMITS, metavar="PATH",
                        help=f"limits file with {', '.join(LIMIT_KEYS)} (default {rsm.LIMITS})")
    parser.add_argument("--pending", default=PENDING, metavar="PATH",
                        help=f"pending list that leaves states out (default {PENDING})")
    parser.add_argument("--fixed", default=FIXED, metavar="PATH",
                        help=f"fixed unseen points of earlier draws (default {FIXED})")
    parser.add_argument("--corner", metavar="NAME",
                        help="corner of the pending rows (default the hybrid folder's name)")
    arguments = parser.parse_args(argv)
    corner = arguments.corner or Path(arguments.hybrid_folder).resolve().name

    try:
        limits = read_limits(arguments.limits)
        listed = read_pending(arguments.pending, corner)
        export = rsm.read_export(arguments.rsm_folder)
        fixed = read_fixed(arguments.fixed, export.names)
        draws, cases = read_hybrid_draws(arguments.hybrid_folder, arguments.rsm_folder, export)
    except ExportError as error:
        print(f"hybrid_check: {error}", file=sys.stderr)
        return 2

    cells = {}
    for case in cases:
        cells.setdefault(case.state.cell, []).append(case)
    inert = [f"x{i} ({export.names[i]})" for i in FACTORS if export.inert[i - 1]]
    print(f"hybrid_check: {arguments.hybrid_folder} against {arguments.rsm_folder}, "
          f"{len(cells)} cells, {len(cases)} states, inert {', '.join(inert) or 'none'}, "
          f"limit {limits.relative:g}, unseen bound {limits.pct:g}% or {limits.floor:g} W",
          flush=True)
    print(f"hybrid_check: {arguments.pending} lists {len(listed)} "
          f"state{'s' * (len(listed) != 1)} at {corner}", flush=True)
    names = ", ".join([f"{draws[0].name} (seeded)"] + [draw.name for draw in draws[1:]])
    print(f"hybrid_check: draws {names} of {POINTS} points each, "
          f"{arguments.fixed} holds {', '.join(fixed.seeds) or 'no draws'}", flush=True)

    # Hold the inert flags to the screening
    factor_failures = rsm.check_factors(export)
    for failure in factor_failures:
        print(failure)

    # Hold the pending list to the exported states
    pending_failures = check_pending(arguments.pending, listed, cases)
    for failure in pending_failures:
        print(failure)

    # Hold the fixed draws to the file
    draw_failures = check_draws(draws, Path(arguments.hybrid_folder) / "draws.csv", fixed)
    for failure in draw_failures:
        print(failure)

    # Check each cell
    passed = 0
    failed = len(factor_failures) + len(pending_failures) + len(draw_failures)
    for cell, members in cells.items():
        outcomes = []
        for case in members:
            key = case.state.cell, case.state.state
            outcome = check_state(case, export.inert, limits, key in listed, arguments.pending,
                                  fixed)
            for failure in outcome.failures:
                print(failure)
            outcomes.append(outcome)
        cell_passed = sum(not outcome.failures for outcome in outcomes)
        print(f"{cell}: {cell_passed} of {len(members)} states passed, "
              f"piece-wise norm ratio {max(o.ratio for o in outcomes):.1e}, "
              f"hybrid prediction {max(o.hybrid for o in outcomes):.1e}, "
              f"surface prediction {max(o.surface for o in outcomes):.1e}, "
              f"correlation {max(o.correlation for o in outcomes):.1e}, "
              f"{draw_misses(outcomes)}, {misses_text(outcomes)}", flush=True)
        passed += cell_passed
        failed += len(members) - cell_passed

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
