#!/usr/bin/env python3
# Response-surface check

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.linalg

LIMITS = Path(__file__).resolve().parents[1] / "config" / "limits.tcl"
LIMIT_KEY = "check_relative"
FACTORS = range(1, 7)
SIDES = ("centre", "minus", "plus")

# Model terms and the factors in each
TERM_FACTORS = ([()] + [(i,) for i in FACTORS] + [(i, i) for i in FACTORS]
                + [(i, j) for i in FACTORS for j in FACTORS if i < j])
TERMS = (["1"] + [f"x{i}" for i in FACTORS] + [f"x{i}^2" for i in FACTORS]
         + [f"x{i}*x{j}" for i, j in TERM_FACTORS[13:]])

RUN_COLUMNS = ("cell", "state", "run") + tuple(f"x{i}" for i in FACTORS) + ("ln_p",)
SCREENING_COLUMNS = ("cell", "state", "parameter", "side", "power")


class ExportError(Exception):
    def __init__(self, path, line, message):
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {message}")


@dataclass
class State:
    cell: str
    state: int
    line: int
    rows: dict = field(default_factory=dict)
    runs: list = None
    points: np.ndarray = None
    ln_p: np.ndarray = None
    tcl: np.ndarray = None

    @property
    def label(self):
        return f"{self.cell} state {self.state}"


@dataclass
class Export:
    names: dict
    inert: tuple
    states: list
    moves: dict


@dataclass
class Outcome:
    failures: list
    ratio: float
    prediction: float


# Reading

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ExportError(path, 0, "file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ExportError(path, 0, f"cannot be read ({error})") from None


def read_limit(path=LIMITS):
    found = None
    for number, raw in enumerate(read_text(path).splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if fields[0] == LIMIT_KEY:
            found = number, fields[1] if len(fields) > 1 else ""

    if found is None:
        raise ExportError(path, 0, f"limit {LIMIT_KEY} is missing")
    line, value = found
    limit = positive(value.removeprefix("{").removesuffix("}").strip())
    if limit is None:
        raise ExportError(path, line, f"{LIMIT_KEY} is not a positive number: {value!r}")
    return limit


def read_table(path, columns):
    text = read_text(path)
    header = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = [part.strip() for part in line.split(",")]

        # Check the header against the expected columns
        if header is None:
            for column in columns:
                if column not in fields:
                    raise ExportError(path, number, f"column {column} is missing")
            for column in fields:
                if column not in columns:
                    raise ExportError(path, number, f"column {column!r} is not expected")
            if len(set(fields)) != len(fields):
                raise ExportError(path, number, "a column is given twice")
            header = fields
            continue

        if len(fields) != len(header):
            raise ExportError(path, number,
                              f"{len(fields)} fields where the header has {len(header)}")
        yield number, dict(zip(header, fields))

    if header is None:
        raise ExportError(path, 0, "no header line")


def number(path, line, row, column):
    try:
        value = float(row[column])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ExportError(path, line, f"{column} is not a number: {row[column]!r}")
    return value


def positive(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) and value > 0.0 else None


def integer(path, line, row, column):
    try:
        return int(row[column])
    except ValueError:
        raise ExportError(path, line,
                          f"{column} is not an integer: {row[column]!r}") from None


def key_of(path, line, row):
    if not row["cell"]:
        raise ExportError(path, line, "cell name is empty")
    return row["cell"], integer(path, line, row, "state")


def read_factors(path):
    names = {}
    inert = {}
    last = 0
    for line, row in read_table(path, ("index", "name", "inert")):
        index = integer(path, line, row, "index")
        if index not in FACTORS:
            raise ExportError(path, line, f"factor index {index} is outside 1 to 6")
        if index in names:
            raise ExportError(path, line, f"factor {index} is given twice")
        if not row["name"]:
            raise ExportError(path, line, f"factor {index} has no name")
        if row["name"] in names.values():
            raise ExportError(path, line, f"factor name {row['name']} is given twice")
        if row["inert"] not in ("0", "1"):
            raise ExportError(path, line, f"inert flag must be 0 or 1, not {row['inert']!r}")
        names[index] = row["name"]
        inert[index] = row["inert"] == "1"
        last = line

    missing = [index for index in FACTORS if index not in names]
    if missing:
        raise ExportError(path, last,
                          f"factor indices end without {', '.join(map(str, missing))}")
    return names, tuple(inert[index] for index in FACTORS)


def read_runs(path):
    states = {}
    for line, row in read_table(path, RUN_COLUMNS):
        key = key_of(path, line, row)
        run = integer(path, line, row, "run")
        if run < 0:
            raise ExportError(path, line, f"run {run} is negative")
        point = [number(path, line, row, f"x{i}") for i in FACTORS]
        ln_p = number(path, line, row, "ln_p")

        state = states.get(key)
        if state is None:
            state = states[key] = State(key[0], key[1], line)
        if run in state.rows:
            raise ExportError(path, line, f"run {run} of {state.label} is given twice")
        state.rows[run] = (line, point, ln_p)

    if not states:
        raise ExportError(path, 0, "holds no runs")
    return states


def read_coefficients(path):
    entries = {}
    for line, row in read_table(path, ("cell", "state", "term", "coefficient")):
        key = key_of(path, line, row)
        value = number(path, line, row, "coefficient")
        entries.setdefault(key, []).append((line, row["term"], value))

    # Hold every state to the term list in order
    coefficients = {}
    for (cell, state), rows in entries.items():
        for position, (line, term, _) in enumerate(rows):
            if position == len(TERMS):
                raise ExportError(path, line,
                                  f"{cell} state {state} has term {term} past {TERMS[-1]}")
            if term != TERMS[position]:
                raise ExportError(path, line, f"{cell} state {state} has term {term} "
                                  f"where {TERMS[position]} is expected")
        if len(rows) < len(TERMS):
            raise ExportError(path, rows[-1][0], f"{cell} state {state} ends at term "
                              f"{rows[-1][1]}, without {TERMS[len(rows)]}")
        coefficients[cell, state] = rows[0][0], np.array([value for _, _, value in rows])
    return coefficients


def read_screening(path, names, states):
    powers = {}
    first = {}
    last = 0
    for line, row in read_table(path, SCREENING_COLUMNS):
        key = key_of(path, line, row)
        label = f"{key[0]} state {key[1]}"
        parameter, side = row["parameter"], row["side"]
        if side not in SIDES:
            raise ExportError(path, line, f"side must be centre, minus or plus, not {side!r}")
        if side == "centre" and parameter:
            raise ExportError(path, line, f"centre row names parameter {parameter}")
        if side != "centre" and not parameter:
            raise ExportError(path, line, f"{side} row names no parameter")
        power = positive(row["power"])
        if power is None:
            raise ExportError(path, line, f"power is not a positive number: {row['power']!r}")
        if (key, parameter, side) in powers:
            raise ExportError(path, line, f"{label} has its {side} row"
                              f"{' for ' + parameter if parameter else ''} twice")
        powers[key, parameter, side] = power
        first.setdefault(key, line)
        last = line

    # Require the centre and both sides of every factor
    keys = list(states) + [key for key in first if key not in states]
    for key in keys:
        label = f"{key[0]} state {key[1]}"
        where = first.get(key, last)
        if (key, "", "centre") not in powers:
            raise ExportError(path, where, f"{label} has no centre row")
        for index in FACTORS:
            for side in SIDES[1:]:
                if (key, names[index], side) not in powers:
                    raise ExportError(path, where, f"{label} has no {side} row "
                                      f"for x{index} ({names[index]})")

    # Find the largest move of each factor
    moves = {}
    for index in FACTORS:
        largest = None
        for key in keys:
            centre = powers[key, "", "centre"]
            for side in SIDES[1:]:
                power = powers[key, names[index], side]
                if power == centre:
                    continue
                change = abs(math.log(power / centre))
                if largest is None or change > largest[3]:
                    largest = (key[0], key[1], side, change)
        moves[index] = largest
    return moves


def read_export(folder):
    folder = Path(folder)
    names, inert = read_factors(folder / "factors.csv")
    runs_path = folder / "runs.csv"
    coefficients_path = folder / "coefficients.csv"
    states = read_runs(runs_path)
    coefficients = read_coefficients(coefficients_path)
    moves = read_screening(folder / "screening.csv", names, states)

    # Match the states of both files
    for key, state in states.items():
        if key not in coefficients:
            raise ExportError(runs_path, state.line, f"{state.label} has runs but no coefficients")
    for (cell, state), (line, _) in coefficients.items():
        if (cell, state) not in states:
            raise ExportError(coefficients_path, line,
                              f"{cell} state {state} has coefficients but no runs")

    # Hold every state to the first state's runs
    first = next(iter(states.values()))
    columns = len(TERMS) - int(inert_mask(inert).sum())
    for state in states.values():
        for run, (line, point, _) in state.rows.items():
            if run not in first.rows:
                raise ExportError(runs_path, line,
                                  f"{state.label} has run {run}, which {first.label} has not")
            if tuple(point) != tuple(first.rows[run][1]):
                raise ExportError(runs_path, line,
                                  f"{state.label} run {run} lies at another point than in {first.label}")
        for run in first.rows:
            if run not in state.rows:
                raise ExportError(runs_path, state.line,
                                  f"{state.label} has no run {run}, which {first.label} has")
        if len(state.rows) < columns:
            raise ExportError(runs_path, state.line, f"{state.label} has {len(state.rows)} "
                              f"runs, fewer than its {columns} fitted columns")

        state.runs = sorted(state.rows)
        state.points = np.array([state.rows[run][1] for run in state.runs])
        state.ln_p = np.array([state.rows[run][2] for run in state.runs])
        state.tcl = coefficients[state.cell, state.state][1]

    return Export(names, inert, list(states.values()), moves)


# Model and fit

def inert_mask(inert):
    return np.array([any(inert[i - 1] for i in factors) for factors in TERM_FACTORS])


def model_matrix(points):
    points = np.atleast_2d(np.asarray(points, dtype=float))
    columns = [np.prod(points[:, [i - 1 for i in factors]], axis=1) for factors in TERM_FACTORS]
    return np.column_stack(columns)


def fit(points, ln_p, inert=(False,) * 6):
    """Least-squares fit of ln P with every inert term held at exactly zero.

    Returns the 28 coefficients and the rank of the fitted columns.
    """
    keep = ~inert_mask(inert)
    matrix = model_matrix(points)[:, keep]
    solution, _, rank, _ = scipy.linalg.lstsq(matrix, np.asarray(ln_p, dtype=float))
    coefficients = np.zeros(len(TERMS))
    coefficients[keep] = solution
    return coefficients, int(rank)


def predict(coefficients, points):
    with np.errstate(over="ignore"):
        return np.exp(model_matrix(points) @ np.asarray(coefficients, dtype=float))


# Comparison

def inert_nonzero(coefficients, inert):
    return [(TERMS[index], float(coefficients[index]))
            for index in np.flatnonzero(inert_mask(inert)) if coefficients[index] != 0.0]


def norm_ratio(a, b):
    difference = np.linalg.norm(np.subtract(a, b))
    scale = np.linalg.norm(b)
    if scale == 0.0:
        return 0.0 if difference == 0.0 else math.inf
    return float(difference / scale)


def coefficients_agree(a, b, limit):
    return bool(np.linalg.norm(np.subtract(a, b)) <= limit * np.linalg.norm(b))


def prediction_worst(coefficients_a, coefficients_b, points):
    """Position, both powers and relative difference of the worst design point."""
    power_a = predict(coefficients_a, points)
    power_b = predict(coefficients_b, points)
    with np.errstate(divide="ignore", invalid="ignore"):
        relative = np.abs(power_a - power_b) / np.abs(power_b)

    # Rank an overflow or a zero reference as worst, but equal values as none
    relative = np.where(np.isnan(relative), math.inf, relative)
    relative = np.where(power_a == power_b, 0.0, relative)
    position = int(np.argmax(relative))
    return position, float(power_a[position]), float(power_b[position]), float(relative[position])


def predictions_agree(coefficients_a, coefficients_b, points, limit):
    power_a = predict(coefficients_a, points)
    power_b = predict(coefficients_b, points)
    with np.errstate(invalid="ignore"):
        return bool(np.all(np.abs(power_a - power_b) <= limit * np.abs(power_b)))


def check_factors(export):
    failures = []
    for index in FACTORS:
        name = f"x{index} ({export.names[index]})"
        move = export.moves[index]
        if export.inert[index - 1] and move is not None:
            cell, state, side, change = move
            failures.append(f"factor {name} is flagged inert but moves at {cell} state {state} "
                            f"{side}, |ln(P/P0)| {change:.3e}")
        elif not export.inert[index - 1] and move is None:
            failures.append(f"factor {name} is flagged active but no screening run moves it "
                            "off the centre power")
    return failures


def check_state(state, inert, limit):
    failures = []
    label = state.label
    python, rank = fit(state.points, state.ln_p, inert)

    # Check the design and the inert terms
    columns = len(TERMS) - int(inert_mask(inert).sum())
    if rank < columns:
        failures.append(f"{label}: design rank {rank} for {columns} fitted columns")
    for term, value in inert_nonzero(state.tcl, inert):
        failures.append(f"{label}: inert term {term} is {value:.6g} in the Tcl fit, not 0")

    # Compare coefficient vectors
    ratio = norm_ratio(state.tcl, python)
    if not coefficients_agree(state.tcl, python, limit):
        failures.append(f"{label}: coefficient norm ratio {ratio:.3e} exceeds {limit:g}")

    # Compare predicted power
    position, tcl_power, python_power, relative = prediction_worst(state.tcl, python,
                                                                  state.points)
    if not predictions_agree(state.tcl, python, state.points, limit):
        failures.append(f"{label}: prediction at run {state.runs[position]} is "
                        f"{tcl_power:.9e} W from Tcl and {python_power:.9e} W from Python, "
                        f"{relative:.3e} apart")
    return Outcome(failures, ratio, relative)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Refit the response surface of one corner and hold the Tcl fit against it.")
    parser.add_argument("folder", help="folder with factors.csv, runs.csv, coefficients.csv "
                        "and screening.csv")
    parser.add_argument("--limits", default=LIMITS, metavar="PATH",
                        help=f"limits file with {LIMIT_KEY} (default {LIMITS})")
    arguments = parser.parse_args(argv)

    try:
        limit = read_limit(arguments.limits)
        export = read_export(arguments.folder)
    except ExportError as error:
        print(f"rsm_check: {error}", file=sys.stderr)
        return 2

    cells = {}
    for state in export.states:
        cells.setdefault(state.cell, []).append(state)
    inert = [f"x{i} ({export.names[i]})" for i in FACTORS if export.inert[i - 1]]
    print(f"rsm_check: {arguments.folder}, {len(cells)} cells, {len(export.states)} states, "
          f"{len(export.states[0].runs)} runs, inert {', '.join(inert) or 'none'}, "
          f"limit {limit:g}", flush=True)

    # Hold the inert flags to the screening
    factor_failures = check_factors(export)
    for failure in factor_failures:
        print(failure)

    # Check each cell
    passed = 0
    failed = len(factor_failures)
    for cell, states in cells.items():
        cell_passed = 0
        worst_ratio = worst_prediction = 0.0
        for state in states:
            outcome = check_state(state, export.inert, limit)
            for failure in outcome.failures:
                print(failure)
            cell_passed += not outcome.failures
            worst_ratio = max(worst_ratio, outcome.ratio)
            worst_prediction = max(worst_prediction, outcome.prediction)
        print(f"{cell}: {cell_passed} of {len(states)} states passed, "
              f"norm ratio {worst_ratio:.2e}, prediction {worst_prediction:.2e}", flush=True)
        passed += cell_passed
        failed += len(states) - cell_passed

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
