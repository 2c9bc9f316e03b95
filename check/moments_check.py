#!/usr/bin/env python3
# Moments check

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hybrid_check as hybrid
import rsm_check as rsm
from rsm_check import FACTORS, ExportError

LIMIT_KEYS = ("check_relative", "process_span_sigmas")
NODES = 24
SPAN = 10.0

ANNEX_COLUMNS = ("cell", "state", "when", "class", "nominal (W)", "mean (W)", "sigma (W)",
                 "sigma/mean", "nodes per half", "TOM mean (W)", "TOM sigma (W)")
FIGURES = {"nominal (W)": "nominal", "mean (W)": "mean", "sigma (W)": "sigma",
           "sigma/mean": "sigma/mean", "TOM mean (W)": "TOM mean", "TOM sigma (W)": "TOM sigma"}
POSITIVE = ("nominal (W)", "mean (W)")
LEFT_OUT = re.compile(r"# Left out by the unseen-point gate: (\S+) state (\d+) \(.*\), -?[0-9.]+%")
CARLO_OUT = re.compile(r"# Left out by the Monte Carlo gate: (\S+) state (\d+) \(.*\), "
                       r"mean -?[0-9.]+%, sigma -?[0-9.]+%")


# Reading

def read_limits(path=rsm.LIMITS):
    return hybrid.read_limit_values(path, LIMIT_KEYS)


def annex_row(path, line, row):
    values = {column: rsm.number(path, line, row, column) for column in FIGURES}
    for column in POSITIVE:
        if values[column] <= 0.0:
            raise ExportError(path, line, f"{column} is not a positive number: {row[column]!r}")
    if values["sigma (W)"] < 0.0:
        raise ExportError(path, line, f"sigma (W) is negative: {row['sigma (W)']!r}")
    nodes = rsm.integer(path, line, row, "nodes per half")
    if nodes < 0:
        raise ExportError(path, line, f"nodes per half is {nodes}, below 0")
    values["nodes per half"] = nodes
    return values


def read_annex(path, cases):
    rows = hybrid.read_single(path, ANNEX_COLUMNS, annex_row)
    if not rows:
        raise ExportError(path, 0, "holds no states")
    known = {(case.state.cell, case.state.state) for case in cases}
    for key, (line, _) in rows.items():
        if key not in known:
            raise ExportError(path, line, f"{hybrid.label_of(key)} is not in the hybrid export")
    return rows


def read_left_out(path):
    """Line of each state that the annex's leading comments name as left out by the
    unseen-point gate, and of each that they name as left out by the Monte Carlo gate."""
    left, carlo = {}, {}
    for number, raw in enumerate(rsm.read_text(path).splitlines(), 1):
        if not raw.startswith("# Left out"):
            continue
        for pattern, found in ((LEFT_OUT, left), (CARLO_OUT, carlo)):
            match = pattern.fullmatch(raw.strip())
            if match is not None:
                found[match.group(1), int(match.group(2))] = number
                break
        else:
            raise ExportError(path, number, f"cannot read the left-out line {raw.strip()!r}")
    return left, carlo


# Model

def state_model(case, inert):
    """Centre ln P, pieces (factor, side, linear/quadratic) and the upper cross matrix."""
    centre, pieces, cross = hybrid.model_of(case, inert)
    return centre, pieces, cross_matrix(cross)


def cross_matrix(cross):
    matrix = np.zeros((len(FACTORS), len(FACTORS)))
    for (i, j), value in zip(rsm.TERM_FACTORS[13:], cross):
        matrix[i - 1, j - 1] = value
    return matrix


def active_axes(pieces, cross):
    return [index for index in range(len(FACTORS))
            if np.any(pieces[index] != 0.0) or np.any(cross[index] != 0.0)
            or np.any(cross[:, index] != 0.0)]


def axis_rule(sigma, count=NODES):
    """Nodes and weights of N(0, sigma^2) on [-10 sigma, 10 sigma], split at 0."""
    t, w = np.polynomial.legendre.leggauss(count)
    half = SPAN * sigma / 2.0
    x = half * (t + 1.0)
    w = half * w * np.exp(-0.5 * (x / sigma) ** 2) / (sigma * math.sqrt(2.0 * math.pi))
    nodes = np.concatenate([-x[::-1], x])
    weights = np.concatenate([w[::-1], w])

    # Normalise to unit mass, because the variance below relies on it
    return nodes, weights / weights.sum()


def expand(vector, position, count):
    return vector.reshape([-1 if axis == position else 1 for axis in range(count)])


def integrate(centre, pieces, cross, sigma, count=NODES):
    """Mean and sigma of exp(ln P) over independent Gaussians on the active axes."""
    nodes, weights = axis_rule(sigma, count)
    side = (nodes > 0.0).astype(int)
    axes = active_axes(pieces, cross)
    terms = [pieces[i, side, 0] * nodes + pieces[i, side, 1] * nodes ** 2 for i in axes]
    size = len(axes)

    # Sweep the leading axes one node at a time to hold each block to 3 axes
    lead = max(size - 3, 0)
    first = second = 0.0
    for index in np.ndindex(*(len(nodes),) * lead):
        picks = [slice(i, i + 1) for i in index] + [slice(None)] * (size - lead)
        block = np.zeros([1] * lead + [len(nodes)] * (size - lead))
        for a, i in enumerate(axes):
            block += expand(terms[a][picks[a]], a, size)
            for b in range(a + 1, size):
                if cross[i, axes[b]] != 0.0:
                    block += cross[i, axes[b]] * (expand(nodes[picks[a]], a, size)
                                                  * expand(nodes[picks[b]], b, size))

        # Work on P / exp(y0) - 1 to keep the digits of the variance
        np.expm1(block, out=block)
        scale = [weights[pick] for pick in picks]
        first += contract(block, scale)
        second += contract(np.square(block, out=block), scale)

    nominal = math.exp(centre)
    return nominal * (1.0 + first), nominal * math.sqrt(max(second - first * first, 0.0))


def contract(block, vectors):
    for vector in reversed(vectors):
        block = block @ vector
    return float(block)


def transmission(centre, pieces, sigma):
    """First-order mean and sigma, with the slope at the kink taken as the mean of both sides."""
    slopes = pieces[:, :, 0].mean(axis=1)
    nominal = math.exp(centre)
    return nominal, nominal * math.sqrt(float(np.sum((slopes * sigma) ** 2)))


def figures(centre, pieces, cross, sigma, count=NODES):
    mean, spread = integrate(centre, pieces, cross, sigma, count)
    tom_mean, tom_sigma = transmission(centre, pieces, sigma)
    return {"nominal (W)": math.exp(centre), "mean (W)": mean, "sigma (W)": spread,
            "sigma/mean": spread / mean, "TOM mean (W)": tom_mean, "TOM sigma (W)": tom_sigma}


# Comparison

def compare(label, annex, python, limit):
    failures = []
    worst = 0.0
    for column, name in FIGURES.items():
        _, relative = hybrid.relative_worst(annex[column], python[column])
        worst = max(worst, relative)
        if not hybrid.values_agree(annex[column], python[column], limit):
            failures.append(f"{label}: {name} is {annex[column]:.10e} in the annex and "
                            f"{python[column]:.10e} from the check, {relative:.3e} apart")
    return failures, worst


def check_cell(members, annex, inert, limits, annex_path, left=None, carlo=()):
    """Failures, states checked, states passed, worst difference and sigma/mean range.

    A state that the Monte Carlo gate left out must have no row in the annex."""
    sigma = 1.0 / limits["process_span_sigmas"]
    failures = []
    checked = passed = 0
    worst = 0.0
    ratios = []
    for case in members:
        key = case.state.cell, case.state.state
        label = case.state.label
        if case.listed and key in annex:
            checked += 1
            failures.append(f"{label}: listed in gate.csv but present in the annex at "
                            f"{annex_path}:{annex[key][0]}")
            continue
        if left is not None and case.listed != (key in left):
            checked += 1
            failures.append(f"{label}: {'listed' if case.listed else 'kept'} in gate.csv but "
                            f"{'not ' if case.listed else ''}named as left out in {annex_path}")
            continue
        if case.listed:
            continue
        if key in carlo:
            if key in annex:
                checked += 1
                failures.append(f"{label}: left out by the Monte Carlo gate but present in the "
                                f"annex at {annex_path}:{annex[key][0]}")
            continue
        checked += 1
        if key not in annex:
            failures.append(f"{label}: kept state has no row in the annex")
            continue

        model = state_model(case, inert)
        python = figures(*model, sigma)
        state_failures, relative = compare(label, annex[key][1], python, limits["check_relative"])

        # Hold the node count to the axes: none without an axis, else at least two
        nodes = annex[key][1]["nodes per half"]
        axes = active_axes(model[1], model[2])
        if (nodes == 0) != (not axes) or 0 < nodes < 2:
            state_failures.append(f"{label}: {nodes} nodes per half in the annex for "
                                  f"{len(axes)} active axes")
        failures += state_failures
        passed += not state_failures
        worst = max(worst, relative)
        ratios.append(python["sigma/mean"])
    return failures, checked, passed, worst, ratios


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Integrate the hybrid model of every kept state of one corner and hold "
                    "the statistical annex against it.")
    parser.add_argument("rsm_folder", help="folder with the response-surface export")
    parser.add_argument("hybrid_folder", help="folder with the hybrid export")
    parser.add_argument("annex", help="annex.csv written by the moments stage")
    parser.add_argument("--limits", default=rsm.LIMITS, metavar="PATH",
                        help=f"limits file with {', '.join(LIMIT_KEYS)} (default {rsm.LIMITS})")
    arguments = parser.parse_args(argv)

    try:
        limits = read_limits(arguments.limits)
        export = rsm.read_export(arguments.rsm_folder)
        cases = hybrid.read_hybrid(arguments.hybrid_folder, arguments.rsm_folder, export)
        annex = read_annex(arguments.annex, cases)
        left, carlo = read_left_out(arguments.annex)
    except ExportError as error:
        print(f"moments_check: {error}", file=sys.stderr)
        return 2

    cells = {}
    for case in cases:
        cells.setdefault(case.state.cell, []).append(case)
    listed = sum(case.listed for case in cases)
    print(f"moments_check: {arguments.annex} against {arguments.hybrid_folder}, {len(cells)} cells, "
          f"{len(cases) - listed} kept states, {listed} listed, "
          f"sigma 1/{limits['process_span_sigmas']:g}, {NODES} nodes per half-axis, "
          f"limit {limits['check_relative']:g}", flush=True)

    # Check each cell
    passed = failed = 0
    for cell, members in cells.items():
        failures, checked, cell_passed, worst, ratios = check_cell(
            members, annex, export.inert, limits, arguments.annex, left, carlo)
        for failure in failures:
            print(failure)
        if checked:
            spread = (f"sigma/mean {min(ratios):.4f} to {max(ratios):.4f}" if ratios
                      else "no state integrated")
            print(f"{cell}: {cell_passed} of {checked} states passed, largest relative "
                  f"difference {worst:.1e}, {spread}", flush=True)
        passed += cell_passed
        failed += checked - cell_passed

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
