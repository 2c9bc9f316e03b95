# Hybrid model check tests

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hybrid_check as hybrid
import rsm_check as rsm
import test_rsm_check as rsm_tests

SCRIPT = Path(__file__).resolve().parent / "hybrid_check.py"
CELLS = rsm_tests.CELLS
INERT = (5, 6)
LEVELS = (-1.0, -0.75, -0.5, -0.25, 0.25, 0.5, 0.75, 1.0)
PCT = 5.0
FLOOR = 0.5e-12
CORNER = "tt_025C_1v80"
SEED = 13
FIXED_SEEDS = (2312, 90017)

# Pair (linear, quadratic) on the minus and plus sides, with x5 and x6 inert
HAND = np.array([[[-0.42, 0.11], [0.37, -0.06]],
                 [[0.85, 0.02], [0.61, 0.19]],
                 [[-0.13, -0.08], [-0.29, 0.04]],
                 [[0.05, 0.31], [0.22, -0.17]],
                 [[0.0, 0.0], [0.0, 0.0]],
                 [[0.0, 0.0], [0.0, 0.0]]])


def known_pieces(models, inert=INERT):
    """Each side of each active factor moved off the response surface by its own amount."""
    random = np.random.default_rng(245)
    pieces = {}
    for key, model in models.items():
        values = np.empty((6, 2, 2))
        values[..., 0] = model[1:7, None] + random.uniform(-0.1, 0.1, (6, 2))
        values[..., 1] = model[7:13, None] + random.uniform(-0.05, 0.05, (6, 2))
        values[[index - 1 for index in inert]] = 0.0
        pieces[key] = values
    return pieces


def unseen_points():
    return np.random.default_rng(24).uniform(-1.0, 1.0, (hybrid.POINTS, 6))


def fixed_draws(seeds=FIXED_SEEDS):
    """Points of earlier draws, rounded to four decimals as the stage draws them."""
    random = np.random.default_rng(2312)
    return {seed: np.array([[float(f"{x:.4f}") for x in point]
                            for point in random.uniform(-1.0, 1.0, (hybrid.POINTS, 6))])
            for seed in seeds}


def write_fixed(path, fixed=None):
    """The fixed-points file with each coordinate as Tcl writes a double, so 0.919 for 0.9190."""
    fixed = fixed_draws() if fixed is None else fixed
    lines = ["# Fixed unseen points written by test_hybrid_check", "# label {factor coded ...}"]
    for seed, points in fixed.items():
        for index, point in enumerate(points):
            body = " ".join(f"p{factor} {float(x)!r}" for factor, x in zip(rsm.FACTORS, point))
            lines.append(f"seed{seed}_unseen_{index} {{{body}}}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def fixed_line(seed, index, seeds=FIXED_SEEDS):
    return 3 + seeds.index(seed) * hybrid.POINTS + index


def unseen_start(cell, state, point, seed=SEED):
    return f"{cell},{state},seed{seed},{point},"


def pending_key(cell, state, corner=CORNER):
    return f"{hybrid.PENDING_PREFIX}{cell}/{state}/{corner}"


def write_pending(path, listed=(), rows=()):
    """Rows of other corners and cells around the listed states, which must be ignored."""
    lines = [f"roleak:liberty:{CELLS[0]}/{CORNER}/present  kit median past the limit",
             f"{pending_key(CELLS[0], 0, 'tt_100C_1v80')}  listed at another corner",
             f"{pending_key('sky130_fd_sc_hd__inv_1', 1)}  a cell that the export does not hold",
             "spec:part3:moments  not built yet"]
    lines += [f"{pending_key(cell, state)}  misses the unseen-point bound"
              for cell, state in listed]
    Path(path).write_text("\n".join(lines + list(rows)) + "\n")
    return path


def hybrid_ln_p(centre, pieces, cross, point):
    """The hybrid model term by term, apart from the check's array form."""
    value = centre
    for index, x in enumerate(point):
        if x != 0.0:
            linear, quadratic = pieces[index, 0 if x < 0.0 else 1]
            value += linear * x + quadratic * x * x
    for (i, j), coefficient in zip(rsm.TERM_FACTORS[13:], cross):
        value += coefficient * point[i - 1] * point[j - 1]
    return value


def axial_rows(centre, pieces, inert=INERT):
    rows = {(0, 0.0): centre}
    for index in rsm.FACTORS:
        if index in inert:
            continue
        for x in LEVELS:
            linear, quadratic = pieces[index - 1, 0 if x < 0.0 else 1]
            rows[index, x] = centre + linear * x + quadratic * x * x
    return rows


def write_hybrid(folder, models, pieces, tcl=None, inert=INERT, points=None, fixed=None,
                 seed=SEED):
    """Exports of the hybrid stage with the seeded draw of points and the fixed draws."""
    folder.mkdir(exist_ok=True)
    tcl = tcl or pieces
    comment = "# Written by test_hybrid_check"
    files = {"axial": hybrid.AXIAL_COLUMNS, "piecewise": hybrid.PIECEWISE_COLUMNS,
             "correlation": hybrid.CORRELATION_COLUMNS, "draws": hybrid.DRAW_COLUMNS,
             "unseen": hybrid.UNSEEN_COLUMNS, "gate": hybrid.GATE_COLUMNS}
    lines = {name: [comment, ",".join(columns)] for name, columns in files.items()}

    # List the draws
    fixed = fixed_draws() if fixed is None else fixed
    draws = [(seed, "seeded", unseen_points() if points is None else points)]
    draws += [(number, "fixed", values) for number, values in fixed.items()]
    for number, kind, values in draws:
        lines["draws"].append(f"seed{number},{number},{kind},{len(values)}")

    design = rsm_tests.DESIGN.copy()
    design[:, [index - 1 for index in inert]] = 0.0
    random = np.random.default_rng(8)
    for (cell, state), model in models.items():
        prefix = f"{cell},{state}"
        values = pieces[cell, state]
        cross = model[13:]

        # Write the axial runs and the Tcl fit
        for (index, x), ln_p in axial_rows(model[0], values, inert).items():
            lines["axial"].append(f"{prefix},{index},{x:.17g},{ln_p:.17g}")
        for index in rsm.FACTORS:
            for position, side in enumerate(hybrid.SIDES):
                linear, quadratic = tcl[cell, state][index - 1, position]
                lines["piecewise"].append(f"{prefix},{index},{side},{linear:.17g},{quadratic:.17g}")

        # Correlate over the design runs
        measured = np.exp(rsm.model_matrix(design) @ model)
        modelled = np.exp([hybrid_ln_p(model[0], values, cross, point) for point in design])
        lines["correlation"].append(f"{prefix},{np.corrcoef(modelled, measured)[0, 1]:.17g}")

        # Put the direct power within 3% of the model
        for number, _, points in draws:
            for index, point in enumerate(points):
                power = math.exp(hybrid_ln_p(model[0], values, cross, point))
                direct = power * (1.0 + random.uniform(-0.03, 0.03))
                surface = rsm.predict(model, point)[0]
                fields = ([f"{x:.17g}" for x in point]
                          + [f"{v:.17g}" for v in (direct, power, surface)] + ["1"])
                lines["unseen"].append(f"{prefix},seed{number},{index}," + ",".join(fields))
        lines["gate"].append(f"{prefix},1,0")

    for name, text in lines.items():
        (folder / f"{name}.csv").write_text("\n".join(text) + "\n")


def write_limits(path, skip=None, **values):
    limits = {"process_span_pct": "10", "unseen_pct": "5", "unseen_floor_w": "0.5e-12",
              "check_relative": "1e-6", "ci_minutes": "60"}
    limits.update(values)
    lines = ["# limits", ""] + [f"{key:22} {value}" for key, value in limits.items() if key != skip]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def set_field(path, start, column, value):
    """Replace one field of the first row that begins with start and return its line."""
    found = []
    def change(lines):
        number = rsm_tests.line_of(lines, start)
        header = lines[1].split(",")
        fields = lines[number - 1].split(",")
        fields[header.index(column)] = value if isinstance(value, str) else f"{value:.17g}"
        lines[number - 1] = ",".join(fields)
        found.append(number)
    rsm_tests.edit(path, change)
    return found[0]


def field_of(path, start, column):
    lines = Path(path).read_text().splitlines()
    fields = lines[rsm_tests.line_of(lines, start) - 1].split(",")
    return float(fields[lines[1].split(",").index(column)])


class ExportCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="hybrid_check_")
        self.rsm = Path(self.scratch.name) / "rsm"
        self.hybrid = Path(self.scratch.name) / "hybrid"
        self.rsm.mkdir()
        self.models = rsm_tests.known_models(inert=INERT)
        self.pieces = known_pieces(self.models)
        rsm_tests.write_export(self.rsm, self.models, inert=INERT)
        write_hybrid(self.hybrid, self.models, self.pieces)
        self.pending = write_pending(Path(self.scratch.name) / "pending")
        self.fixed = write_fixed(Path(self.scratch.name) / "unseen_points.tcl")

    def tearDown(self):
        self.scratch.cleanup()

    def file(self, name):
        return self.hybrid / f"{name}.csv"

    def cases(self):
        export = rsm.read_export(self.rsm)
        return export, hybrid.read_hybrid(self.hybrid, self.rsm, export)

    def outcomes(self):
        limits = hybrid.read_limits()
        export, cases = self.cases()
        return {(case.state.cell, case.state.state): hybrid.check_state(case, export.inert, limits)
                for case in cases}

    def run_script(self, limits=None, corner=CORNER):
        command = [sys.executable, str(SCRIPT), str(self.rsm), str(self.hybrid),
                   "--pending", str(self.pending), "--fixed", str(self.fixed)]
        if corner is not None:
            command += ["--corner", corner]
        if limits is not None:
            command += ["--limits", str(limits)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        self.output = result.stdout + result.stderr
        return result

    def assert_summary(self, status, summary, corner=CORNER):
        result = self.run_script(corner=corner)
        self.assertEqual(result.returncode, status, self.output)
        self.assertEqual(result.stdout.splitlines()[-1], summary)
        return result.stdout.splitlines()

    def assert_refused(self, where, *words, limits=None):
        result = self.run_script(limits)
        self.assertEqual(result.returncode, 2, self.output)
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertIn(where, result.stderr)
        for word in words:
            self.assertIn(word, result.stderr)


class FitTest(ExportCase):
    def test_hand_case(self):
        centre = -24.7
        rows = axial_rows(centre, HAND)
        self.assertEqual(len(rows), 1 + 4 * 8)
        found, pieces = hybrid.refit(rows, (False,) * 4 + (True, True))
        self.assertEqual(found, centre)
        np.testing.assert_allclose(pieces, HAND, rtol=0, atol=1e-12)
        self.assertTrue(np.all(pieces[4:] == 0.0))
        self.assertNotEqual(pieces[0, 0, 0], pieces[0, 1, 0])

    def test_intercept_held(self):
        # The hand case is an exact quadratic through the centre, so a fit with a free
        # intercept would pass it too. A cubic plus side of x1 tells the two fits apart.
        centre = -24.7
        levels = np.array(hybrid.LEVELS["plus"])
        rows = axial_rows(centre, np.zeros((6, 2, 2)))
        for x in levels:
            rows[1, x] = centre + 0.3 * x ** 3
        _, pieces = hybrid.refit(rows, (False,) * 4 + (True, True))

        # Normal equations with the intercept at the centre
        # sum x^2 = 1.875, sum x^3 = 1.5625, sum x^4 = 1.3828125
        # sum x d = 0.3 sum x^4 = 0.41484375, sum x^2 d = 0.3 sum x^5 = 0.380859375
        # det = 1.875 * 1.3828125 - 1.5625^2 = 0.1513671875
        # b = (0.41484375 * 1.3828125 - 1.5625 * 0.380859375) / det
        # q = (1.875 * 0.380859375 - 1.5625 * 0.41484375) / det
        linear = -0.021441650390625 / 0.1513671875
        quadratic = 0.06591796875 / 0.1513671875
        self.assertAlmostEqual(1.875 * linear + 1.5625 * quadratic, 0.41484375, delta=1e-15)
        self.assertAlmostEqual(1.5625 * linear + 1.3828125 * quadratic, 0.380859375, delta=1e-15)
        np.testing.assert_allclose(pieces[0, 1], [linear, quadratic], rtol=0, atol=1e-12)
        np.testing.assert_allclose(pieces[0, 0], [0.0, 0.0], rtol=0, atol=1e-12)
        np.testing.assert_allclose(pieces[1:], 0.0, rtol=0, atol=1e-12)

        # Fit the same side with a free intercept
        matrix = np.column_stack([np.ones(4), levels, levels ** 2])
        free = np.linalg.lstsq(matrix, 0.3 * levels ** 3, rcond=None)[0]
        np.testing.assert_allclose(free, [0.04921875, -0.313125, 0.5625], rtol=0, atol=1e-12)
        self.assertGreater(abs(free[1] - linear), 0.1)
        self.assertGreater(abs(free[2] - quadratic), 0.1)

    def test_exact_export_passes(self):
        export, cases = self.cases()
        self.assertEqual(len(cases), 4)
        for case in cases:
            _, pieces = hybrid.refit(case.axial, export.inert)
            np.testing.assert_allclose(pieces, self.pieces[case.state.cell, case.state.state],
                                       rtol=0, atol=1e-12)
        lines = self.assert_summary(0, "4 passed, 0 failed")
        self.assertEqual(lines[1], f"hybrid_check: {self.pending} lists 1 state at {CORNER}")
        self.assertEqual(lines[2], "hybrid_check: draws seed13 (seeded), seed2312, seed90017 of "
                         f"24 points each, {self.fixed} holds seed2312, seed90017")
        for cell in CELLS:
            line = next(text for text in lines if text.startswith(f"{cell}: "))
            self.assertIn("2 of 2 states passed", line)
            self.assertIn("states that miss at seed13 0, seed2312 0, seed90017 0, every state meets the "
                          "unseen-point bound", line)

    def test_prediction_ignores_inert_values(self):
        points = unseen_points()
        self.assertTrue(np.all(points[:, 4:] != 0.0))
        model = self.models[CELLS[1], 0]
        pieces = self.pieces[CELLS[1], 0]
        expected = [hybrid_ln_p(model[0], pieces, model[13:], point) for point in points]
        found = hybrid.hybrid_ln_p(model[0], pieces, model[13:], points)
        np.testing.assert_allclose(found, expected, rtol=1e-14, atol=0)
        held = points.copy()
        held[:, 4:] = 0.0
        np.testing.assert_array_equal(hybrid.hybrid_ln_p(model[0], pieces, model[13:], held), found)

    def test_correlation_by_hand(self):
        # Means 2.5 and 3.75, deviations (-1.5, -0.5, 0.5, 1.5) and (-1.75, 0.25, 1.25, 0.25)
        # Sxy = 2.625 - 0.125 + 0.625 + 0.375 = 3.5
        # Sxx = 2.25 + 0.25 + 0.25 + 2.25 = 5
        # Syy = 3.0625 + 0.0625 + 1.5625 + 0.0625 = 4.75
        # r = 3.5 / sqrt(5 * 4.75) = 3.5 / 4.8733971724 = 0.7181848465
        self.assertAlmostEqual(hybrid.pearson([1, 2, 3, 4], [2, 4, 5, 4]), 0.7181848465,
                               delta=1e-10)
        self.assertAlmostEqual(hybrid.pearson([1, 2, 3, 4], [8, 6, 4, 2]), -1.0, delta=1e-15)


class AxialTest(ExportCase):
    def test_missing_run(self):
        for index, x, side in ((3, -0.5, "minus"), (2, 1.0, "plus")):
            with self.subTest(factor=index, x=x):
                write_hybrid(self.hybrid, self.models, self.pieces)
                start = f"{CELLS[1]},0,"
                def change(lines):
                    self.line = rsm_tests.line_of(lines, start)
                    del lines[rsm_tests.line_of(lines, f"{start}{index},{x:.17g},") - 1]
                rsm_tests.edit(self.file("axial"), change)
                self.assert_refused(f"axial.csv:{self.line}:",
                                    f"{CELLS[1]} state 0 has no {side} run of x{index} (p{index}) "
                                    f"at x = {x:g}")

    def test_centre_missing(self):
        start = f"{CELLS[0]},1,0,0,"
        rsm_tests.edit(self.file("axial"), lambda lines: lines.remove(
            next(text for text in lines if text.startswith(start))))
        self.assert_refused("axial.csv:", f"{CELLS[0]} state 1 has no centre row")

    def test_inert_rows(self):
        rsm_tests.edit(self.file("axial"), lambda lines: lines.append(f"{CELLS[0]},0,5,0.5,-25"))
        self.assert_refused("axial.csv:", f"{CELLS[0]} state 0 has a row for inert factor x5 (p5)")

    def test_row_twice(self):
        start = f"{CELLS[0]},1,4,-0.25,"
        def change(lines):
            lines.append(lines[rsm_tests.line_of(lines, start) - 1])
            self.line = len(lines)
        rsm_tests.edit(self.file("axial"), change)
        self.assert_refused(f"axial.csv:{self.line}:", "x4 (p4) run at x = -0.25 twice")

    def test_off_level(self):
        line = set_field(self.file("axial"), f"{CELLS[1]},1,2,0.75,", "x", "0.7")
        self.assert_refused(f"axial.csv:{line}:", "x2 (p2) at x = 0.7, off the axial levels")


class StatesTest(ExportCase):
    def test_state_missing(self):
        start = f"{CELLS[1]},1,"
        rsm_tests.edit(self.file("gate"), lambda lines: lines.remove(
            next(text for text in lines if text.startswith(start))))
        self.assert_refused("runs.csv:", f"{CELLS[1]} state 1 has no rows in", "gate.csv")

    def test_state_unknown(self):
        def change(lines):
            lines.append(f"sky130_fd_sc_hd__inv_1,0,{lines[-1].split(',', 2)[2]}")
            self.line = len(lines)
        rsm_tests.edit(self.file("correlation"), change)
        self.assert_refused(f"correlation.csv:{self.line}:",
                            "sky130_fd_sc_hd__inv_1 state 0 is not in the response-surface export")

    def test_point_missing(self):
        start = unseen_start(CELLS[0], 0, 17)
        rsm_tests.edit(self.file("unseen"), lambda lines: lines.remove(
            next(text for text in lines if text.startswith(start))))
        self.assert_refused("unseen.csv:", f"{CELLS[0]} state 0 has no point 17 of seed13")


class GarbledTest(ExportCase):
    def test_unseen_not_a_number(self):
        for column, value, words in (("hybrid", "n/a", "hybrid is not a number: 'n/a'"),
                                     ("direct", "abc", "direct is not a positive number"),
                                     ("x2", "nan", "x2 is not a number")):
            with self.subTest(column=column):
                write_hybrid(self.hybrid, self.models, self.pieces)
                line = set_field(self.file("unseen"), unseen_start(CELLS[1], 0, 9), column,
                                 value)
                self.assert_refused(f"unseen.csv:{line}:", words)

    def test_piecewise_header(self):
        rsm_tests.edit(self.file("piecewise"),
                       lambda lines: lines.__setitem__(1, lines[1].replace("quadratic", "square")))
        self.assert_refused("piecewise.csv:2:", "column quadratic is missing")

    def test_piecewise_row_missing(self):
        start = f"{CELLS[0]},1,3,plus,"
        rsm_tests.edit(self.file("piecewise"), lambda lines: lines.remove(
            next(text for text in lines if text.startswith(start))))
        self.assert_refused("piecewise.csv:", f"{CELLS[0]} state 1 has no plus row for x3")

    def test_gate_flag(self):
        line = set_field(self.file("gate"), f"{CELLS[0]},0,", "listed", "yes")
        self.assert_refused(f"gate.csv:{line}:", "listed must be 0 or 1, not 'yes'")


class LimitsTest(ExportCase):
    def test_repository_limits(self):
        self.assertEqual(hybrid.read_limits(), hybrid.Limits(1e-6, 5.0, 0.5e-12))

    def test_limit_missing(self):
        for key in hybrid.LIMIT_KEYS:
            with self.subTest(key=key):
                limits = write_limits(self.rsm / "limits.tcl", skip=key)
                self.assert_refused(str(limits), f"limit {key} is missing", limits=limits)

    def test_limit_not_positive(self):
        limits = write_limits(self.rsm / "limits.tcl", unseen_floor_w="0")
        self.assert_refused(f"{limits}:5:", "unseen_floor_w is not a positive number: '0'",
                            limits=limits)


class ComparisonTest(ExportCase):
    def scale_field(self, name, start, column, factor):
        path = self.file(name)
        set_field(path, start, column, field_of(path, start, column) * factor)

    def test_prediction_limit(self):
        for column in ("hybrid", "surface"):
            for relative, expected in ((0.9e-6, True), (1.1e-6, False)):
                with self.subTest(column=column, relative=relative):
                    write_hybrid(self.hybrid, self.models, self.pieces)
                    self.scale_field("unseen", unseen_start(CELLS[0], 1, 7), column,
                                     1.0 + relative)
                    outcomes = self.outcomes()
                    failures = outcomes[CELLS[0], 1].failures
                    self.assertEqual(failures == [], expected, failures)
                    self.assertAlmostEqual(getattr(outcomes[CELLS[0], 1], column), relative,
                                           delta=1e-12)
                    if not expected:
                        self.assertEqual(len(failures), 1)
                        self.assertIn(f"{column} prediction at unseen point 7 of seed13",
                                      failures[0])
                    self.assertEqual(sum(bool(o.failures) for o in outcomes.values()),
                                     int(not expected))

    def test_piecewise_norm(self):
        key = CELLS[1], 0
        direction = np.random.default_rng(31).standard_normal((6, 2, 2))
        direction[[index - 1 for index in INERT]] = 0.0
        direction *= np.linalg.norm(self.pieces[key]) / np.linalg.norm(direction)
        for scale, expected in ((0.9e-6, True), (1.1e-6, False)):
            with self.subTest(scale=scale):
                tcl = dict(self.pieces)
                tcl[key] = self.pieces[key] + scale * direction
                write_hybrid(self.hybrid, self.models, self.pieces, tcl)
                outcome = self.outcomes()[key]
                self.assertAlmostEqual(outcome.ratio, scale, delta=1e-12)
                self.assertEqual(outcome.failures == [], expected, outcome.failures)
                if not expected:
                    self.assertIn("piece-wise norm ratio 1.100e-06 exceeds 1e-06",
                                  outcome.failures[0])

    def test_correlation_limit(self):
        self.scale_field("correlation", f"{CELLS[1]},1,", "correlation", 1.0 + 1.1e-6)
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertTrue(any(line.startswith(f"{CELLS[1]} state 1: correlation is")
                            for line in lines), lines)

    def test_inert_term(self):
        set_field(self.file("piecewise"), f"{CELLS[0]},0,5,plus,", "quadratic", "1e-12")
        lines = self.assert_summary(1, "3 passed, 1 failed")
        failures = [line for line in lines if " state " in line.split(":")[0]]
        self.assertEqual(failures,
                         [f"{CELLS[0]} state 0: inert x5 plus quadratic term is 1e-12 in the "
                          "Tcl fit, not 0"])

    def test_factor_failure(self):
        start = f"{CELLS[1]},1,p6,minus,"
        path = self.rsm / "screening.csv"
        set_field(path, start, "power", field_of(path, start, "power") * 1.01)
        lines = self.assert_summary(1, "4 passed, 1 failed")
        self.assertTrue(any(line.startswith("factor x6 (p6) is flagged inert") for line in lines))


class GateTest(unittest.TestCase):
    def gate(self, power, spread, error):
        """24 points at one power, spread evenly within the bound but for point 13."""
        direct = np.full(hybrid.POINTS, power)
        modelled = direct + np.linspace(-spread, spread, hybrid.POINTS)
        modelled[13] = power + error
        return modelled, direct

    def test_repository_bounds(self):
        limits = hybrid.read_limits()
        self.assertEqual((limits.pct, limits.floor), (PCT, FLOOR))

    def test_percent_bound(self):
        power = 1e-10
        self.assertGreater(PCT / 100 * power, FLOOR)
        self.assertAlmostEqual(hybrid.point_allowed(power, PCT, FLOOR), 5e-12, delta=1e-24)
        for margin, expected in ((1 - 1e-6, True), (1 + 1e-6, False)):
            with self.subTest(margin=margin):
                modelled, direct = self.gate(power, 2e-12, 5e-12 * margin)
                self.assertIs(hybrid.state_passes(modelled, direct, PCT, FLOOR), expected)
                self.assertEqual(hybrid.worst_point(modelled, direct, PCT, FLOOR)[0], 13)

    def test_floor_bound(self):
        power = 1e-12
        self.assertGreater(FLOOR, PCT / 100 * power)
        self.assertEqual(hybrid.point_allowed(power, PCT, FLOOR), FLOOR)
        for margin, expected in ((1 - 1e-6, True), (1 + 1e-6, False)):
            with self.subTest(margin=margin):
                modelled, direct = self.gate(power, 0.2e-12, -FLOOR * margin)
                self.assertIs(hybrid.state_passes(modelled, direct, PCT, FLOOR), expected)
                self.assertEqual(hybrid.worst_point(modelled, direct, PCT, FLOOR)[0], 13)

    def test_worst_in_both_orders(self):
        # 4 pW of 100 pW and 0.45 pW of 2 pW, so the smaller error is nearer its bound
        direct = np.array([1e-10, 2e-12])
        modelled = np.array([1.04e-10, 2.45e-12])
        for order, position in (([0, 1], 1), ([1, 0], 0)):
            with self.subTest(order=order):
                found, error, allowed = hybrid.worst_point(modelled[order], direct[order],
                                                           PCT, FLOOR)
                self.assertEqual(found, position)
                self.assertAlmostEqual(error, 0.45e-12, delta=1e-24)
                self.assertEqual(allowed, FLOOR)
                self.assertTrue(hybrid.state_passes(modelled[order], direct[order], PCT, FLOOR))


class GateCase(ExportCase):
    def miss(self, key, passed, listed, pending=None, seed=SEED, point=5, scale=1.1):
        """Put a point of the state 10% off the model, flag it as missed and set the state's
        gate row and pending row."""
        cell, state = key
        start = unseen_start(cell, state, point, seed)
        power = field_of(self.file("unseen"), start, "hybrid")
        set_field(self.file("unseen"), start, "direct", power * scale)
        set_field(self.file("unseen"), start, "passed", "0")
        set_field(self.file("gate"), f"{cell},{state},", "passed", str(passed))
        set_field(self.file("gate"), f"{cell},{state},", "listed", str(listed))
        if listed if pending is None else pending:
            write_pending(self.pending, [key])

    def failures(self, lines):
        return [line for line in lines if line.split(":")[0].endswith(("state 0", "state 1"))]


class VerdictTest(GateCase):
    def test_verdict_disagrees(self):
        set_field(self.file("gate"), f"{CELLS[0]},1,", "passed", "0")
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertEqual(self.failures(lines),
                         [f"{CELLS[0]} state 1: Tcl says the state misses the unseen-point "
                          "bound, the check says it passes"])

    def test_kept_state_misses(self):
        self.miss((CELLS[1], 0), 0, 0)
        lines = self.assert_summary(1, "3 passed, 1 failed")
        failures = self.failures(lines)
        self.assertEqual(len(failures), 1, lines)
        self.assertTrue(failures[0].startswith(f"{CELLS[1]} state 0: kept state misses the "
                                               "unseen-point bound at point 5 of seed13,"),
                        failures)

    def test_missed_state_called_passing(self):
        self.miss((CELLS[1], 0), 1, 0)
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertEqual(len(self.failures(lines)), 2, lines)

    def test_listed_state_misses(self):
        self.miss((CELLS[1], 0), 0, 1)
        lines = self.assert_summary(0, "4 passed, 0 failed")
        self.assertEqual(lines[1], f"hybrid_check: {self.pending} lists 2 states at {CORNER}")
        self.assertIn(f"{CELLS[1]}: 2 of 2 states passed", lines[-2])
        self.assertTrue(lines[-2].endswith("1 state misses the unseen-point bound (listed)"))

    def test_listed_state_passes(self):
        set_field(self.file("gate"), f"{CELLS[0]},0,", "listed", "1")
        write_pending(self.pending, [(CELLS[0], 0)])
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertEqual(self.failures(lines),
                         [f"{CELLS[0]} state 0: listed as left out but meets the "
                          "unseen-point bound"])


class PendingTest(GateCase):
    def test_gate_listed_pending_not(self):
        set_field(self.file("gate"), f"{CELLS[0]},0,", "listed", "1")
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertEqual(self.failures(lines),
                         [f"{CELLS[0]} state 0: gate.csv says listed 1, {self.pending} says 0"])

    def test_pending_listed_gate_not(self):
        write_pending(self.pending, [(CELLS[0], 0)])
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertEqual(self.failures(lines),
                         [f"{CELLS[0]} state 0: gate.csv says listed 0, {self.pending} says 1",
                          f"{CELLS[0]} state 0: listed as left out but meets the "
                          "unseen-point bound"])

    def test_kept_miss_judged_by_pending(self):
        self.miss((CELLS[1], 0), 0, 1, pending=False)
        lines = self.assert_summary(1, "3 passed, 1 failed")
        failures = self.failures(lines)
        self.assertEqual(len(failures), 2, lines)
        self.assertEqual(failures[0],
                         f"{CELLS[1]} state 0: gate.csv says listed 1, {self.pending} says 0")
        self.assertTrue(failures[1].startswith(f"{CELLS[1]} state 0: kept state misses the "
                                               "unseen-point bound at point 5 of seed13,"),
                        failures)
        self.assertTrue(lines[-2].endswith("1 state misses the unseen-point bound (0 listed)"))

    def test_listed_state_not_exported(self):
        write_pending(self.pending, [(CELLS[1], 7)])
        lines = self.assert_summary(1, "4 passed, 1 failed")
        self.assertIn(f"{self.pending}:5: lists {CELLS[1]} state 7, which is not in the export",
                      lines)
        self.assertFalse(any("inv_1" in line for line in lines), lines)

    def test_default_corner(self):
        write_pending(self.pending, rows=[f"{pending_key(CELLS[0], 0, 'hybrid')}  reason"])
        self.assert_summary(0, "4 passed, 0 failed")
        lines = self.assert_summary(1, "3 passed, 1 failed", corner=None)
        self.assertEqual(lines[1], f"hybrid_check: {self.pending} lists 1 state at hybrid")
        self.assertEqual(self.failures(lines),
                         [f"{CELLS[0]} state 0: gate.csv says listed 0, {self.pending} says 1",
                          f"{CELLS[0]} state 0: listed as left out but meets the "
                          "unseen-point bound"])

    def test_garbled_key(self):
        for key in (f"{CELLS[0]}/one/{CORNER}", f"{CELLS[0]}/1", f"{CELLS[0]}/-1/{CORNER}",
                    f"/1/{CORNER}", f"{CELLS[0]}/1/{CORNER}/extra", ""):
            with self.subTest(key=key):
                write_pending(self.pending, rows=[f"{hybrid.PENDING_PREFIX}{key}  reason"])
                self.assert_refused(f"{self.pending}:5:", f"{hybrid.PENDING_PREFIX}{key} is not "
                                    f"{hybrid.PENDING_PREFIX}CELL/STATE/CORNER")

    def test_listed_twice(self):
        write_pending(self.pending, [(CELLS[1], 1)] * 2)
        self.assert_refused(f"{self.pending}:6:", f"{pending_key(CELLS[1], 1)} is listed twice")

    def test_pending_missing(self):
        self.pending = Path(self.scratch.name) / "absent"
        self.assert_refused(str(self.pending), "file is missing")


class DrawTest(ExportCase):
    INERT_MASK = (False,) * 4 + (True, True)

    def test_fitted_place(self):
        for point, place in (((1, 0, -1, 0, 0.37, -0.81), "the face-centred lattice"),
                             ((0, 0, 0, 0, 0.5, 0.5), "the face-centred lattice"),
                             ((-1, -1, 1, 1, 0, 0), "the face-centred lattice"),
                             ((0, -0.75, 0, 0, 0.4, -0.9), "an axial run"),
                             ((0.5, 0, 0, 0, 0, 0), "an axial run"),
                             ((0, 0, 0, -0.25, 1, -1), "an axial run"),
                             ((1, 0, -0.9999, 0, 0, 0), None),
                             ((0, 0.2501, 0, 0, 0.25, 0), None),
                             ((0, 0, 0, 0.6, 0, 0), None),
                             ((0.25, 0.25, 0, 0, 0, 0), None),
                             ((0.5, 0, 0, 0.0001, 0, 0), None)):
            with self.subTest(point=point):
                self.assertEqual(hybrid.fitted_place(point, self.INERT_MASK), place)

    def assert_points_fail(self, points, message):
        write_hybrid(self.hybrid, self.models, self.pieces, points=points)
        lines = self.assert_summary(1, "0 passed, 4 failed")
        failures = [line for line in lines if " state " in line.split(":")[0]]
        self.assertEqual(failures, [f"{cell} state {state}: {message}"
                                    for cell in CELLS for state in rsm_tests.STATES])

    def test_lattice_point(self):
        points = unseen_points()
        points[3] = (1, 0, -1, 0, 0.37, -0.81)
        self.assert_points_fail(points, "unseen point 3 of seed13 lies on the face-centred "
                                "lattice in the active factors, where the fits have seen it")

    def test_axial_point(self):
        points = unseen_points()
        points[17] = (0, -0.75, 0, 0, 0.4, -0.9)
        self.assert_points_fail(points, "unseen point 17 of seed13 lies on an axial run in the "
                                "active factors, where the fits have seen it")

    def test_repeated_point(self):
        points = unseen_points()
        points[11] = points[4]
        self.assert_points_fail(points, "unseen point 11 of seed13 repeats point 4 of seed13")

    def test_near_points_pass(self):
        points = unseen_points()
        points[3] = (1, 0, -0.9999, 0, 0.37, -0.81)
        points[17] = (0, 0.2501, 0, 0, 0.4, -0.9)
        points[20] = (0.75, 0, 0, 0.0001, 0, 0)
        points[11] = points[4]
        points[11, 4] += 0.0001
        write_hybrid(self.hybrid, self.models, self.pieces, points=points)
        self.assert_summary(0, "4 passed, 0 failed")



class FixedFileTest(unittest.TestCase):
    NAMES = {index: f"p{index}" for index in rsm.FACTORS}

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="hybrid_fixed_")
        self.path = write_fixed(Path(self.scratch.name) / "unseen_points.tcl")

    def tearDown(self):
        self.scratch.cleanup()

    def replace(self, number, text):
        rsm_tests.edit(self.path, lambda lines: lines.__setitem__(number - 1, text))

    def assert_refused(self, line, words):
        with self.assertRaises(rsm.ExportError) as caught:
            hybrid.read_fixed(self.path, self.NAMES)
        self.assertIn(f"{self.path}:{line}: ", str(caught.exception))
        self.assertIn(words, str(caught.exception))

    def test_committed_points(self):
        names = {1: "sw_vth0_sky130_fd_pr__nfet_01v8_mc", 2: "sw_activecd", 3: "sw_polycd",
                 4: "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc", 5: "sw_nsd_pw_cj",
                 6: "sw_psd_nw_cj"}
        fixed = hybrid.read_fixed(hybrid.FIXED, names)
        self.assertEqual(fixed.seeds, {"seed2312": 3, "seed90017": 27})
        self.assertEqual(len(fixed.points), 2 * hybrid.POINTS)

        # First and last lines of the file, as written there
        self.assertEqual(fixed.points["seed2312", 0],
                         (3, (-0.7693, 0.919, -0.2018, 0.5157, -0.5327, 0.5343)))
        self.assertEqual(fixed.points["seed90017", 23],
                         (50, (-0.6317, 0.6135, -0.9273, 0.2139, -0.6817, -0.6502)))

    def test_factor_left_out(self):
        self.replace(4, "seed2312_unseen_1 {p4 -0.25 p1 0.5}")
        fixed = hybrid.read_fixed(self.path, self.NAMES)
        self.assertEqual(fixed.points["seed2312", 1], (4, (0.5, 0.0, 0.0, -0.25, 0.0, 0.0)))

    def test_garbled_line(self):
        for text, words in (
                ("seed2312_unseen_0 p1 0.5", "is not LABEL {FACTOR CODED ...}"),
                ("seed2312_point_0 {p1 0.5}",
                 "label seed2312_point_0 is not seed<SEED>_unseen_<INDEX>"),
                ("seed02312_unseen_0 {p1 0.5}", "label seed02312_unseen_0 is not"),
                ("seed2312_unseen_24 {p1 0.5}", "seed2312_unseen_24 has index 24, outside 0 to 23"),
                ("seed2312_unseen_0 {p1 0.5 p2}", "has a factor without a coded value"),
                ("seed2312_unseen_0 {p7 0.5}",
                 "seed2312_unseen_0 names p7, which is not a factor of the response-surface"),
                ("seed2312_unseen_0 {p1 0.5 p1 0.25}", "seed2312_unseen_0 gives p1 twice"),
                ("seed2312_unseen_0 {p1 0.12345}", "has p1 at '0.12345', not a coded value in "
                 "-1 to 1 with at most four decimals"),
                ("seed2312_unseen_0 {p1 1.0001}", "has p1 at '1.0001', not a coded value"),
                ("seed2312_unseen_0 {p1 abc}", "has p1 at 'abc', not a coded value")):
            with self.subTest(text=text):
                write_fixed(self.path)
                self.replace(3, text)
                self.assert_refused(3, words)

    def test_label_twice(self):
        self.replace(fixed_line(90017, 5), "seed90017_unseen_4 {p1 0.5}")
        self.assert_refused(fixed_line(90017, 5), "seed90017_unseen_4 is given twice")

    def test_point_missing(self):
        rsm_tests.edit(self.path, lambda lines: lines.pop(fixed_line(90017, 17) - 1))
        self.assert_refused(fixed_line(90017, 0),
                            "seed90017 has no point 17 (seed90017_unseen_17)")


class DrawsCase(GateCase):
    def assert_each_state(self, lines, message):
        self.assertEqual(self.failures(lines), [f"{cell} state {state}: {message}"
                                                for cell in CELLS for state in rsm_tests.STATES])


class FixedPointTest(DrawsCase):
    def test_point_moved(self):
        original = float(fixed_draws()[2312][6, 2])
        self.assertLess(abs(original), 0.99)
        for delta in (1e-4, -1e-4):
            with self.subTest(delta=delta):
                moved = fixed_draws()
                moved[2312][6, 2] = float(f"{original + delta:.4f}")
                write_hybrid(self.hybrid, self.models, self.pieces, fixed=moved)
                lines = self.assert_summary(1, "0 passed, 4 failed")
                self.assert_each_state(
                    lines, f"point 6 of seed2312 has x3 at {float(moved[2312][6, 2])!r}, where "
                    f"{self.fixed}:{fixed_line(2312, 6)} puts seed2312_unseen_6 at {original!r}")

    def test_several_coordinates_moved(self):
        moved = fixed_draws()
        moved[90017][20] = -moved[90017][20]
        write_hybrid(self.hybrid, self.models, self.pieces, fixed=moved)
        lines = self.assert_summary(1, "0 passed, 4 failed")
        self.assert_each_state(
            lines, f"point 20 of seed90017 has x1 at {float(moved[90017][20, 0])!r}, where "
            f"{self.fixed}:{fixed_line(90017, 20)} puts seed90017_unseen_20 at "
            f"{float(-moved[90017][20, 0])!r}, and 5 more coordinates differ")

    def test_point_as_written(self):
        # Write every coordinate with its trailing zeros and leave out the x5 of one point,
        # which the export holds at exactly 0
        fixed = fixed_draws()
        fixed[2312][8, 4] = 0.0
        lines = ["# Fixed unseen points with four decimals each"]
        for seed, points in fixed.items():
            for index, point in enumerate(points):
                body = " ".join(f"p{factor} {x:.4f}" for factor, x in zip(rsm.FACTORS, point)
                                if (seed, index, factor) != (2312, 8, 5))
                lines.append(f"seed{seed}_unseen_{index} {{{body}}}")
        self.fixed.write_text("\n".join(lines) + "\n")
        self.assertIn(" p4 ", lines[9])
        self.assertNotIn(" p5 ", lines[9])
        write_hybrid(self.hybrid, self.models, self.pieces, fixed=fixed)
        self.assert_summary(0, "4 passed, 0 failed")

        # The same point with x5 off zero in the export
        fixed[2312][8, 4] = 0.0001
        write_hybrid(self.hybrid, self.models, self.pieces, fixed=fixed)
        lines = self.assert_summary(1, "0 passed, 4 failed")
        self.assert_each_state(lines, f"point 8 of seed2312 has x5 at 0.0001, where "
                               f"{self.fixed}:10 puts seed2312_unseen_8 at 0.0")

    def test_repeat_across_draws(self):
        points = unseen_points()
        fixed = fixed_draws()
        points[11] = fixed[2312][4]
        fixed[90017][0] = fixed[2312][23]
        write_fixed(self.fixed, fixed)
        write_hybrid(self.hybrid, self.models, self.pieces, points=points, fixed=fixed)
        lines = self.assert_summary(1, "0 passed, 4 failed")
        self.assertEqual(self.failures(lines),
                         [f"{cell} state {state}: {message}"
                          for cell in CELLS for state in rsm_tests.STATES
                          for message in ("unseen point 4 of seed2312 repeats point 11 of seed13",
                                          "unseen point 0 of seed90017 repeats point 23 of "
                                          "seed2312")])

    def test_default_file(self):
        # The committed file names the kit's factors, which the synthetic export does not
        command = [sys.executable, str(SCRIPT), str(self.rsm), str(self.hybrid),
                   "--pending", str(self.pending), "--corner", CORNER]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(f"{hybrid.FIXED}:3: seed2312_unseen_0 names "
                      "sw_vth0_sky130_fd_pr__nfet_01v8_mc, which is not a factor", result.stderr)

    def test_file_missing(self):
        self.fixed = Path(self.scratch.name) / "absent.tcl"
        self.assert_refused(str(self.fixed), "file is missing")


class DrawListTest(DrawsCase):
    def draws_path(self):
        return self.hybrid / "draws.csv"

    def test_fixed_draw_missing(self):
        write_hybrid(self.hybrid, self.models, self.pieces,
                     fixed={2312: fixed_draws()[2312]})
        lines = self.assert_summary(1, "4 passed, 1 failed")
        self.assertIn(f"{self.fixed}:{fixed_line(90017, 0)}: draw seed90017 is not in "
                      f"{self.draws_path()}", lines)
        self.assertIn("states that miss at seed13 0, seed2312 0, every state", lines[-2])

    def test_fixed_draw_not_in_file(self):
        write_fixed(self.fixed, {90017: fixed_draws()[90017]})
        lines = self.assert_summary(1, "4 passed, 1 failed")
        self.assertIn(f"{self.draws_path()}:4: fixed draw seed2312 is not in {self.fixed}", lines)

    def test_own_seed_left_out(self):
        fixed = fixed_draws()
        write_hybrid(self.hybrid, self.models, self.pieces, points=fixed[2312],
                     fixed={90017: fixed[90017]}, seed=2312)
        lines = self.assert_summary(0, "4 passed, 0 failed")
        self.assertTrue(lines[2].startswith("hybrid_check: draws seed2312 (seeded), seed90017 of "
                                            "24 points each"), lines[2])
        self.assertIn("states that miss at seed2312 0, seed90017 0, every state", lines[-2])

        # The seeded draw stands for the file's draw, so it is held to it
        points = fixed[2312].copy()
        points[15, 0] = float(f"{points[15, 0] + 0.0001:.4f}")
        write_hybrid(self.hybrid, self.models, self.pieces, points=points,
                     fixed={90017: fixed[90017]}, seed=2312)
        lines = self.assert_summary(1, "0 passed, 4 failed")
        self.assert_each_state(lines, f"point 15 of seed2312 has x1 at {float(points[15, 0])!r}, where "
                               f"{self.fixed}:{fixed_line(2312, 15)} puts seed2312_unseen_15 at "
                               f"{float(fixed[2312][15, 0])!r}")

    def test_seeded_draw_count(self):
        for line, kind, words in ((4, "seeded", ("draws.csv:4:", "seed2312 is a second seeded "
                                                 "draw, after seed13 on line 3")),
                                  (3, "fixed", ("draws.csv", "has no seeded draw"))):
            with self.subTest(kind=kind):
                write_hybrid(self.hybrid, self.models, self.pieces)
                set_field(self.draws_path(), f"seed{2312 if line == 4 else 13},", "kind", kind)
                self.assert_refused(*words)

    def test_own_seed_as_fixed(self):
        rsm_tests.edit(self.draws_path(), lambda lines: lines.append("seed13,13,fixed,24"))
        self.assert_refused("draws.csv:6:", "draw seed13 is given twice")

    def test_garbled_row(self):
        for column, value, words in (
                ("seed", "abc", "seed must be a positive integer, not 'abc'"),
                ("seed", "02312", "seed must be a positive integer, not '02312'"),
                ("draw", "seed2313", "draw 'seed2313' of seed 2312 is not named seed2312"),
                ("draw", "2312", "draw '2312' of seed 2312 is not named seed2312"),
                ("kind", "random", "kind must be seeded or fixed, not 'random'"),
                ("points", "23", "draw seed2312 has 23 points, not 24"),
                ("points", "25", "draw seed2312 has 25 points, not 24"),
                ("points", "x", "points is not an integer: 'x'")):
            with self.subTest(column=column, value=value):
                write_hybrid(self.hybrid, self.models, self.pieces)
                set_field(self.draws_path(), "seed2312,", column, value)
                self.assert_refused("draws.csv:4:", words)

    def test_draws_missing(self):
        self.draws_path().unlink()
        self.assert_refused(f"{self.draws_path()}: file is missing")

    def test_case_order(self):
        fixed = fixed_draws()

        # Put the seeded draw last in draws.csv, then swap the fixed draws
        for order in ((4, 5, 3), (5, 4, 3)):
            with self.subTest(order=order):
                write_hybrid(self.hybrid, self.models, self.pieces)
                rsm_tests.edit(self.draws_path(), lambda lines: lines.__setitem__(
                    slice(2, 5), [lines[number - 1] for number in order]))
                seeds = [2312, 90017] if order[0] == 4 else [90017, 2312]
                _, cases = self.cases()
                expected = [(f"seed{seed}", index) for seed in [SEED] + seeds
                            for index in range(hybrid.POINTS)]
                for case in cases:
                    self.assertEqual(case.rows, expected)
                    np.testing.assert_array_equal(
                        case.points, np.vstack([unseen_points()] + [fixed[seed] for seed in seeds]))
                    self.assertEqual(case.direct.shape, (3 * hybrid.POINTS,))
                    self.assertTrue(np.all(case.flags))
                self.assert_summary(0, "4 passed, 0 failed")


class UnseenRowTest(DrawsCase):
    def test_garbled_draw(self):
        for value, words in (("seed", "draw must be seed<SEED>, not 'seed'"),
                             ("2312", "draw must be seed<SEED>, not '2312'"),
                             ("Seed2312", "draw must be seed<SEED>, not 'Seed2312'"),
                             ("seed02312", "draw must be seed<SEED>, not 'seed02312'"),
                             ("seed-5", "draw must be seed<SEED>, not 'seed-5'"),
                             ("", "draw must be seed<SEED>, not ''"),
                             ("seed77", "draw seed77 is not in draws.csv")):
            with self.subTest(value=value):
                write_hybrid(self.hybrid, self.models, self.pieces)
                line = set_field(self.file("unseen"), unseen_start(CELLS[1], 1, 2, 2312), "draw",
                                 value)
                self.assert_refused(f"unseen.csv:{line}:", words)

    def test_garbled_passed(self):
        for value in ("yes", "2", "", "-1", "1.0"):
            with self.subTest(value=value):
                write_hybrid(self.hybrid, self.models, self.pieces)
                line = set_field(self.file("unseen"), unseen_start(CELLS[0], 0, 11, 90017),
                                 "passed", value)
                self.assert_refused(f"unseen.csv:{line}:", f"passed must be 0 or 1, not {value!r}")

    def test_fixed_point_missing(self):
        start = unseen_start(CELLS[1], 1, 17, 2312)
        rsm_tests.edit(self.file("unseen"), lambda lines: lines.remove(
            next(text for text in lines if text.startswith(start))))
        self.assert_refused("unseen.csv:", f"{CELLS[1]} state 1 has no point 17 of seed2312")

    def test_point_twice(self):
        start = unseen_start(CELLS[0], 1, 3, 90017)
        def change(lines):
            lines.append(lines[rsm_tests.line_of(lines, start) - 1])
            self.line = len(lines)
        rsm_tests.edit(self.file("unseen"), change)
        self.assert_refused(f"unseen.csv:{self.line}:",
                            f"{CELLS[0]} state 1 has point 3 of seed90017 twice")


class PointVerdictTest(DrawsCase):
    def test_flag_passes_where_check_misses(self):
        self.miss((CELLS[0], 1), 0, 1, seed=2312, point=9)
        set_field(self.file("unseen"), unseen_start(CELLS[0], 1, 9, 2312), "passed", "1")
        lines = self.assert_summary(1, "3 passed, 1 failed")
        failures = self.failures(lines)
        self.assertEqual(len(failures), 1, lines)
        self.assertTrue(failures[0].startswith(f"{CELLS[0]} state 1: Tcl says point 9 of "
                                               "seed2312 passes, the check says it misses, "
                                               "hybrid "), failures)

    def test_flag_misses_where_check_passes(self):
        start = unseen_start(CELLS[1], 0, 20, 90017)
        message = (f"{CELLS[1]} state 0: Tcl says point 20 of seed90017 misses, the check says "
                   "it passes, hybrid ")
        for gate, count in (("1", 1), ("0", 2)):
            with self.subTest(gate=gate):
                write_hybrid(self.hybrid, self.models, self.pieces)
                set_field(self.file("unseen"), start, "passed", "0")
                set_field(self.file("gate"), f"{CELLS[1]},0,", "passed", gate)
                lines = self.assert_summary(1, "3 passed, 1 failed")
                failures = self.failures(lines)
                self.assertEqual(len(failures), count, lines)
                self.assertTrue(failures[0].startswith(message), failures)
                if count == 2:
                    self.assertEqual(failures[1], f"{CELLS[1]} state 0: Tcl says the state misses "
                                     "the unseen-point bound, the check says it passes")

    def test_bound_at_fixed_draw(self):
        # A direct power D = H / (1 + s 0.05 m) puts the model H off it by exactly m times
        # the 5% bound, above it for s = 1 and below it for s = -1
        key = CELLS[1], 1
        start = unseen_start(*key, 14, 2312)
        for sign in (1, -1):
            for margin, meets in ((1 - 1e-6, True), (1 + 1e-6, False)):
                with self.subTest(sign=sign, margin=margin):
                    write_hybrid(self.hybrid, self.models, self.pieces)
                    write_pending(self.pending)
                    power = field_of(self.file("unseen"), start, "hybrid")
                    direct = power / (1.0 + sign * PCT / 100 * margin)
                    self.assertGreater(PCT / 100 * direct, FLOOR)
                    self.assertAlmostEqual(abs(power - direct) / (PCT / 100 * direct), margin,
                                           delta=1e-12)
                    set_field(self.file("unseen"), start, "direct", direct)
                    if not meets:
                        set_field(self.file("unseen"), start, "passed", "0")
                        set_field(self.file("gate"), f"{CELLS[1]},1,", "passed", "0")
                        set_field(self.file("gate"), f"{CELLS[1]},1,", "listed", "1")
                        write_pending(self.pending, [key])
                    lines = self.assert_summary(0, "4 passed, 0 failed")
                    self.assertTrue(lines[-2].endswith(
                        "states that miss at seed13 0, seed2312 0, seed90017 0, every state meets the "
                        "unseen-point bound" if meets else
                        "states that miss at seed13 0, seed2312 1, seed90017 0, 1 state misses the "
                        "unseen-point bound (listed)"), lines[-2])

    def test_misses_per_draw(self):
        # Two points of state 0 at seed90017 and one of state 1 at seed13: one state a draw
        self.miss((CELLS[1], 0), 0, 1, seed=90017, point=3)
        self.miss((CELLS[1], 0), 0, 1, seed=90017, point=8)
        self.miss((CELLS[1], 1), 0, 1, point=5)
        write_pending(self.pending, [(CELLS[1], 0), (CELLS[1], 1)])
        lines = self.assert_summary(0, "4 passed, 0 failed")
        self.assertTrue(lines[-2].startswith(f"{CELLS[1]}: 2 of 2 states passed"), lines[-2])
        self.assertTrue(lines[-2].endswith("states that miss at seed13 1, seed2312 0, seed90017 1, 2 states "
                                           "miss the unseen-point bound (listed)"), lines[-2])
        self.assertIn("states that miss at seed13 0, seed2312 0, seed90017 0, every state", lines[-3])

    def test_worst_across_draws(self):
        # Off by 20% the error is 0.2 / (0.05 * 1.2) = 3.33 bounds, off by 12% it is 2.14
        key = CELLS[0], 0
        for first, second, named in ((1.2, 1.12, "point 5 of seed13,"),
                                     (1.12, 1.2, "point 3 of seed90017,")):
            with self.subTest(named=named):
                write_hybrid(self.hybrid, self.models, self.pieces)
                self.miss(key, 0, 0, point=5, scale=first)
                self.miss(key, 0, 0, seed=90017, point=3, scale=second)
                lines = self.assert_summary(1, "3 passed, 1 failed")
                failures = self.failures(lines)
                self.assertEqual(len(failures), 1, lines)
                self.assertTrue(failures[0].startswith(f"{CELLS[0]} state 0: kept state misses "
                                                       f"the unseen-point bound at {named}"),
                                failures)
                self.assertIn("seed13 1, seed2312 0, seed90017 1", lines[-3])

if __name__ == "__main__":
    unittest.main(verbose=2)
