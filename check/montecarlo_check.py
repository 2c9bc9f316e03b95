#!/usr/bin/env python3
# Monte Carlo gate check

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hybrid_check as hybrid
import moments_check as moments
import rsm_check as rsm
from rsm_check import FACTORS, ExportError

LIMIT_KEYS = ("check_relative", "mc_samples", "mc_mean_pct", "mc_sigma_pct")
SAMPLE_COLUMNS = (("cell", "state", "point") + tuple(f"x{i}" for i in FACTORS)
                  + ("direct", "hybrid"))
FIGURES = ("direct_mean", "direct_sigma", "model_mean", "model_sigma", "mean_error", "sigma_error")
GATE_COLUMNS = ("cell", "state") + FIGURES + ("passed", "listed")

PENDING_PREFIX = "spec:part4:monte-carlo:"
CARLO_FIGURES = re.compile(r"# Left out by the Monte Carlo gate: .*, "
                           r"mean (-?[0-9.]+)%, sigma (-?[0-9.]+)%")


@dataclass
class Limits:
    relative: float
    samples: int
    mean_pct: float
    sigma_pct: float


@dataclass
class Gate:
    line: int
    figures: dict
    passed: bool
    listed: bool


@dataclass
class Samples:
    line: int
    rows: dict = field(default_factory=dict)


@dataclass
class Outcome:
    failures: list
    hybrid: float = 0.0
    gate: float = 0.0
    mean_error: float = 0.0
    sigma_error: float = 0.0
    judged: bool = False
    misses: bool = False
    listed: bool = False


# Reading

def read_limits(path=rsm.LIMITS):
    limits = hybrid.read_limit_values(path, LIMIT_KEYS)
    samples = limits["mc_samples"]
    if samples != int(samples) or samples < 2:
        raise ExportError(path, 0, f"mc_samples is not a whole number of at least 2: {samples:g}")
    return Limits(limits["check_relative"], int(samples), limits["mc_mean_pct"],
                  limits["mc_sigma_pct"])


def read_pending(path, corner):
    """Line and reason of each (cell, state) that the pending list leaves out at the corner."""
    return hybrid.read_pending_rows(path, corner, PENDING_PREFIX, need_reason=True)


def read_samples(path):
    states = {}
    for line, row in rsm.read_table(path, SAMPLE_COLUMNS):
        key = rsm.key_of(path, line, row)
        point = rsm.integer(path, line, row, "point")
        if point < 0:
            raise ExportError(path, line, f"point {point} is negative")
        values = [rsm.number(path, line, row, f"x{index}") for index in FACTORS]
        if rsm.positive(row["direct"]) is None:
            raise ExportError(path, line, f"direct is not a positive number: {row['direct']!r}")
        values += [rsm.number(path, line, row, column) for column in ("direct", "hybrid")]

        samples = states.setdefault(key, Samples(line))
        if point in samples.rows:
            raise ExportError(path, line, f"{hybrid.label_of(key)} has point {point} twice")
        samples.rows[point] = values
    if not states:
        raise ExportError(path, 0, "holds no samples")
    return states


def gate_row(path, line, row):
    figures = {column: rsm.number(path, line, row, column) for column in FIGURES}
    return Gate(line, figures, hybrid.flag(path, line, row, "passed"),
                hybrid.flag(path, line, row, "listed"))


def read_gate(path):
    found = hybrid.read_single(path, GATE_COLUMNS, gate_row)
    rows = {key: gate for key, (_, gate) in found.items()}
    if not rows:
        raise ExportError(path, 0, "holds no states")
    return rows


def hold_to_hybrid(path, found, cases, line_of):
    for key, entry in found.items():
        if key not in cases:
            raise ExportError(path, line_of(entry),
                              f"{hybrid.label_of(key)} is not in the hybrid export")


def read_carlo_figures(path, carlo):
    """Mean and sigma error in percent as each Monte Carlo left-out line gives them."""
    lines = rsm.read_text(path).splitlines()
    return {key: tuple(CARLO_FIGURES.fullmatch(lines[line - 1].strip()).groups())
            for key, line in carlo.items()}


# Model

def predicted(case, inert, points):
    """ln P of the state's hybrid model, refitted from the axial runs and the design runs."""
    return hybrid.hybrid_ln_p(*hybrid.model_of(case, inert), points)


def paired(direct, modelled):
    """Both sample means and sigmas and the model's errors against the direct runs."""
    direct = np.asarray(direct, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    figures = {"direct_mean": float(np.mean(direct)), "direct_sigma": float(np.std(direct, ddof=1)),
               "model_mean": float(np.mean(modelled)),
               "model_sigma": float(np.std(modelled, ddof=1))}
    with np.errstate(divide="ignore", invalid="ignore"):
        for name in ("mean", "sigma"):
            reference = np.float64(figures[f"direct_{name}"])
            figures[f"{name}_error"] = float((figures[f"model_{name}"] - reference) / reference)
    return figures


def passes(figures, limits):
    return bool(abs(figures["mean_error"]) <= limits.mean_pct / 100.0
                and abs(figures["sigma_error"]) <= limits.sigma_pct / 100.0)


def errors_text(figures):
    return (f"mean {100.0 * figures['mean_error']:.2f}%, "
            f"sigma {100.0 * figures['sigma_error']:.2f}%")


# Comparison

def check_points(failures, label, samples, limits, reference):
    """Whether the state holds every point of the draw, then its rows in point order."""
    points = sorted(samples.rows)
    complete = points == list(range(limits.samples))
    if len(points) != limits.samples:
        failures.append(f"{label}: {len(points)} sample points where mc_samples is "
                        f"{limits.samples}")
    elif not complete:
        gap = next(number for number in range(limits.samples) if number not in samples.rows)
        failures.append(f"{label}: sample points end at {points[-1]}, without point {gap}")

    # Hold every state to the same draw
    for point in points:
        if point in reference.rows and samples.rows[point][:6] != reference.rows[point][:6]:
            failures.append(f"{label}: sample point {point} lies elsewhere than in the "
                            "first state of samples.csv")
            break
    return complete, np.array([samples.rows[point] for point in points]), points


def check_state(case, gate, samples, inert, limits, listed, reference, corner,
                pending="the pending list"):
    label = case.state.label
    outcome = Outcome([], listed=listed)
    failures = outcome.failures

    # Hold the state to both files
    if case.listed:
        failures.append(f"{label}: left out by the unseen-point gate but judged by the "
                        "Monte Carlo gate")
    else:
        if gate is None:
            failures.append(f"{label}: kept by the unseen-point gate but has no row in gate.csv")
        if samples is None:
            failures.append(f"{label}: kept by the unseen-point gate but has no rows in "
                            "samples.csv")
    if samples is None:
        return outcome
    complete, table, points = check_points(failures, label, samples, limits, reference)

    # Compare the model's powers
    power = np.exp(predicted(case, inert, table[:, :6]))
    position, outcome.hybrid = hybrid.relative_worst(table[:, 7], power)
    if not hybrid.values_agree(table[:, 7], power, limits.relative):
        failures.append(f"{label}: hybrid power at sample point {points[position]} is "
                        f"{table[position, 7]:.9e} W from Tcl and {power[position]:.9e} W "
                        f"from Python, {outcome.hybrid:.3e} apart")

    # Recompute the paired figures, which an incomplete draw cannot give
    if not complete:
        return outcome
    figures = paired(table[:, 6], power)
    outcome.mean_error = figures["mean_error"]
    outcome.sigma_error = figures["sigma_error"]
    if figures["direct_sigma"] <= 0.0:
        failures.append(f"{label}: the direct runs have no spread")
        return outcome
    # Hold the errors, which are ratios near zero, to an absolute difference, because
    # a relative one fails on cancellation when both sides are right
    if gate is not None:
        for name in FIGURES:
            if name.endswith("_error"):
                apart = abs(gate.figures[name] - figures[name])
                agree = apart <= limits.relative
            else:
                _, apart = hybrid.relative_worst(gate.figures[name], figures[name])
                agree = hybrid.values_agree(gate.figures[name], figures[name], limits.relative)
            outcome.gate = max(outcome.gate, apart)
            if not agree:
                failures.append(f"{label}: {name} is {gate.figures[name]:.10e} in gate.csv and "
                                f"{figures[name]:.10e} from the check, {apart:.3e} apart")

    # Apply the gate
    passed = passes(figures, limits)
    outcome.judged = True
    outcome.misses = not passed
    if gate is not None:
        if gate.listed != listed:
            failures.append(f"{label}: gate.csv says listed {int(gate.listed)}, "
                            f"{pending} says {int(listed)}")
        if gate.passed != passed:
            failures.append(f"{label}: Tcl says the state "
                            f"{'passes' if gate.passed else 'misses'} the Monte Carlo gate, "
                            f"the check says it {'passes' if passed else 'misses'} "
                            f"({errors_text(figures)})")
    if not passed and not listed:
        failures.append(f"{label}: misses the Monte Carlo gate ({errors_text(figures)}, "
                        f"bounds {limits.mean_pct:g}% and {limits.sigma_pct:g}%) but "
                        f"{pending} has no row {PENDING_PREFIX}"
                        f"{case.state.cell}/{case.state.state}/{corner}")
    if passed and listed:
        failures.append(f"{label}: listed as left out but meets the Monte Carlo gate "
                        f"({errors_text(figures)})")
    return outcome


def check_annex(failures, label, key, misses, annex, carlo, quoted, gate, annex_path):
    if misses:
        if key not in carlo:
            failures.append(f"{label}: misses the Monte Carlo gate but is not named as left out "
                            f"in {annex_path}")
        elif gate is not None:
            written = tuple(f"{100.0 * gate.figures[name]:.2f}"
                            for name in ("mean_error", "sigma_error"))
            if quoted[key] != written:
                failures.append(f"{annex_path}:{carlo[key]}: names {label} with mean "
                                f"{quoted[key][0]}%, sigma {quoted[key][1]}% where gate.csv gives "
                                f"mean {written[0]}%, sigma {written[1]}%")
        if key in annex:
            failures.append(f"{label}: misses the Monte Carlo gate but is present in the annex "
                            f"at {annex_path}:{annex[key][0]}")
    elif key in carlo:
        failures.append(f"{label}: meets the Monte Carlo gate but is named as left out at "
                        f"{annex_path}:{carlo[key]}")


def check_names(pending, listed, carlo, annex_path, gate):
    """Pending rows and left-out lines that name a state that gate.csv does not hold."""
    cells = {cell for cell, _ in gate}
    failures = [f"{pending}:{line}: lists {hybrid.label_of(key)}, which is not in gate.csv"
                for key, (line, _) in listed.items() if key[0] in cells and key not in gate]
    failures += [f"{annex_path}:{line}: names {hybrid.label_of(key)} as left out by the "
                 "Monte Carlo gate, but gate.csv does not hold it"
                 for key, line in carlo.items() if key not in gate]
    return failures


def misses_text(outcomes):
    misses = sum(outcome.misses for outcome in outcomes)
    listed = sum(outcome.misses and outcome.listed for outcome in outcomes)
    if misses == 0:
        return "every state meets the Monte Carlo gate"
    verb = "misses" if misses == 1 else "miss"
    share = "listed" if listed == misses else f"{listed} listed"
    return f"{misses} state{'s' * (misses > 1)} {verb} the Monte Carlo gate ({share})"


def largest(values):
    return max(values, key=abs, default=0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Refit the hybrid model of every state of one corner at the Monte Carlo "
                    "points and hold the Monte Carlo gate against it.")
    parser.add_argument("rsm_folder", help="folder with the response-surface export")
    parser.add_argument("hybrid_folder", help="folder with the hybrid export")
    parser.add_argument("montecarlo_folder", help="folder with samples.csv and gate.csv")
    parser.add_argument("annex", help="annex.csv written by the moments stage")
    parser.add_argument("--limits", default=rsm.LIMITS, metavar="PATH",
                        help=f"limits file with {', '.join(LIMIT_KEYS)} (default {rsm.LIMITS})")
    parser.add_argument("--pending", default=hybrid.PENDING, metavar="PATH",
                        help=f"pending list that leaves states out (default {hybrid.PENDING})")
    parser.add_argument("--corner", metavar="NAME",
                        help="corner of the pending rows (default the Monte Carlo folder's name)")
    arguments = parser.parse_args(argv)
    corner = arguments.corner or Path(arguments.montecarlo_folder).resolve().name
    folder = Path(arguments.montecarlo_folder)

    try:
        limits = read_limits(arguments.limits)
        listed = read_pending(arguments.pending, corner)
        export = rsm.read_export(arguments.rsm_folder)
        cases = {(case.state.cell, case.state.state): case
                 for case in hybrid.read_hybrid(arguments.hybrid_folder, arguments.rsm_folder,
                                                export)}
        samples = read_samples(folder / "samples.csv")
        gate = read_gate(folder / "gate.csv")
        hold_to_hybrid(folder / "samples.csv", samples, cases, lambda entry: entry.line)
        hold_to_hybrid(folder / "gate.csv", gate, cases, lambda entry: entry.line)
        annex = moments.read_annex(arguments.annex, cases.values())
        _, carlo = moments.read_left_out(arguments.annex)
        quoted = read_carlo_figures(arguments.annex, carlo)
    except ExportError as error:
        print(f"montecarlo_check: {error}", file=sys.stderr)
        return 2

    # Gather the kept states and every state either file holds
    keys = [key for key, case in cases.items()
            if not case.listed or key in gate or key in samples]
    cells = {}
    for key in keys:
        cells.setdefault(key[0], []).append(key)
    reference = next(iter(samples.values()))
    spread = np.std([row[:6] for row in reference.rows.values()], axis=0, ddof=1)
    print(f"montecarlo_check: {folder} against {arguments.hybrid_folder}, {len(cells)} cells, "
          f"{len(keys)} states, {len(reference.rows)} points with coordinate sigma "
          f"{spread.min():.3f} to {spread.max():.3f}, limit {limits.relative:g}, "
          f"bounds {limits.mean_pct:g}% on the mean and {limits.sigma_pct:g}% on the sigma",
          flush=True)
    print(f"montecarlo_check: {arguments.pending} lists {len(listed)} "
          f"state{'s' * (len(listed) != 1)} at {corner}, {arguments.annex} names "
          f"{len(carlo)} as left out by the Monte Carlo gate", flush=True)

    # Hold the pending list and the annex to gate.csv
    name_failures = check_names(arguments.pending, listed, carlo, arguments.annex, gate)
    for failure in name_failures:
        print(failure)

    # Check each cell
    passed = 0
    failed = len(name_failures)
    for cell, members in cells.items():
        outcomes = []
        for key in members:
            case = cases[key]
            outcome = check_state(case, gate.get(key), samples.get(key), export.inert, limits,
                                  key in listed, reference, corner, arguments.pending)
            if outcome.judged:
                check_annex(outcome.failures, case.state.label, key, outcome.misses, annex,
                            carlo, quoted, gate.get(key), arguments.annex)
            for failure in outcome.failures:
                print(failure)
            outcomes.append(outcome)
        cell_passed = sum(not outcome.failures for outcome in outcomes)
        print(f"{cell}: {cell_passed} of {len(members)} states passed, "
              f"hybrid prediction {max(o.hybrid for o in outcomes):.1e}, "
              f"gate figures {max(o.gate for o in outcomes):.1e}, "
              f"largest mean error {100.0 * largest([o.mean_error for o in outcomes]):.2f}%, "
              f"largest sigma error {100.0 * largest([o.sigma_error for o in outcomes]):.2f}%, "
              f"{misses_text(outcomes)}", flush=True)
        passed += cell_passed
        failed += len(members) - cell_passed

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
