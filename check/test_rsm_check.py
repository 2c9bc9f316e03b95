# Response-surface check tests

import itertools
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rsm_check as rsm

SCRIPT = Path(__file__).resolve().parent / "rsm_check.py"
CELLS = ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__ebufn_8")
STATES = (0, 1)


def composite_design():
    factorial = [list(signs) + [math.prod(signs)] for signs in itertools.product((-1, 1), repeat=5)]
    axial = []
    for index in range(6):
        for level in (-1, 1):
            point = [0] * 6
            point[index] = level
            axial.append(point)
    return np.array(factorial + axial + [[0] * 6], dtype=float)


DESIGN = composite_design()


def known_models(inert=()):
    """Known quadratic per state, with the terms of every inert factor at zero."""
    mask = rsm.inert_mask([index in inert for index in rsm.FACTORS])
    random = np.random.default_rng(130)
    models = {}
    for key in itertools.product(CELLS, STATES):
        coefficients = np.concatenate([[-25.0 + random.uniform(-1, 1)],
                                       random.uniform(-0.8, 0.8, 6),
                                       random.uniform(-0.1, 0.1, 6),
                                       random.uniform(-0.05, 0.05, 15)])
        coefficients[mask] = 0.0
        models[key] = coefficients
    return models


def screening_points():
    """Centre, then each factor alone at -1 and +1, then a parameter that was not kept."""
    points = [("", "centre", [0.0] * 6)]
    for index in rsm.FACTORS:
        for side, level in (("minus", -1.0), ("plus", 1.0)):
            point = [0.0] * 6
            point[index - 1] = level
            points.append((f"p{index}", side, point))
    return points


def write_export(folder, models, tcl=None, inert=()):
    folder = Path(folder)
    tcl = tcl or models

    factors = ["# factors", "index,name,inert"]
    factors += [f"{index},p{index},{int(index in inert)}" for index in rsm.FACTORS]

    # Hold inert factors at 0 in the runs
    design = DESIGN.copy()
    for index in inert:
        design[:, index - 1] = 0.0

    runs = ["# runs", ",".join(rsm.RUN_COLUMNS)]
    coefficients = ["# coefficients", "cell,state,term,coefficient"]
    screening = ["# screening", ",".join(rsm.SCREENING_COLUMNS)]
    for (cell, state), model in models.items():
        ln_p = rsm.model_matrix(design) @ model
        for run, (point, value) in enumerate(zip(design, ln_p)):
            runs.append(",".join([cell, str(state), str(run)]
                                 + [repr(float(x)) for x in point] + [repr(float(value))]))
        for term, value in zip(rsm.TERMS, tcl[cell, state]):
            coefficients.append(f"{cell},{state},{term},{float(value)!r}")
        for parameter, side, point in screening_points():
            power = rsm.predict(model, point)[0]
            screening.append(f"{cell},{state},{parameter},{side},{power:.17g}")
        screening.append(f"{cell},{state},q7,minus,{math.exp(model[0]) * 0.97:.17g}")
        screening.append(f"{cell},{state},q7,plus,{math.exp(model[0]) * 1.02:.17g}")

    for name, lines in (("factors", factors), ("runs", runs), ("coefficients", coefficients),
                        ("screening", screening)):
        (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def write_limits(path, value):
    lines = ["# limits", "", "process_span_pct       10", "lut_levels             {-1 -0.5 0 0.5 1}"]
    if value is not None:
        lines.append(f"check_relative         {value}")
    lines.append("ci_minutes             60")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def edit(path, change):
    lines = Path(path).read_text().splitlines()
    change(lines)
    Path(path).write_text("\n".join(lines) + "\n")


def line_of(lines, start):
    return next(number for number, text in enumerate(lines, 1) if text.startswith(start))


def run_script(folder, limits=None):
    command = [sys.executable, str(SCRIPT), str(folder)]
    if limits is not None:
        command += ["--limits", str(limits)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


class ExportCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="rsm_check_")
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def outcomes(self):
        limit = rsm.read_limit()
        export = rsm.read_export(self.folder)
        return export, {(state.cell, state.state): rsm.check_state(state, export.inert, limit)
                        for state in export.states}


class ComparisonTest(ExportCase):
    def setUp(self):
        super().setUp()
        self.reference = known_models()[CELLS[0], 0]
        self.limits = {value: rsm.read_limit(write_limits(self.folder / f"limits_{value}.tcl",
                                                          value))
                       for value in ("1e-6", "2e-6")}

    def test_norm_limit(self):
        direction = np.random.default_rng(7).standard_normal(len(rsm.TERMS))
        direction *= np.linalg.norm(self.reference) / np.linalg.norm(direction)
        for scale, value, expected in ((0.9e-6, "1e-6", True), (1.1e-6, "1e-6", False),
                                       (1.1e-6, "2e-6", True)):
            with self.subTest(scale=scale, limit=value):
                perturbed = self.reference + scale * direction
                self.assertAlmostEqual(rsm.norm_ratio(perturbed, self.reference), scale,
                                       delta=1e-12)
                self.assertIs(rsm.coefficients_agree(perturbed, self.reference,
                                                     self.limits[value]), expected)

    def test_prediction_limit(self):
        for relative, value, expected in ((0.9e-6, "1e-6", True), (1.1e-6, "1e-6", False),
                                          (1.1e-6, "2e-6", True)):
            with self.subTest(relative=relative, limit=value):
                perturbed = self.reference.copy()
                perturbed[0] += math.log1p(relative)
                limit = self.limits[value]
                self.assertIs(rsm.predictions_agree(perturbed, self.reference, DESIGN, limit),
                              expected)
                self.assertTrue(rsm.coefficients_agree(perturbed, self.reference, limit))

    def test_worst_prediction_first_and_last(self):
        points = np.zeros((5, 6))
        points[:, 0] = [1.0, 0.5, 0.0, -0.5, -1.0]
        perturbed = self.reference.copy()
        perturbed[1] += 1e-3
        for order, expected in ((points, 0), (points[::-1], 4)):
            position, power_a, power_b, relative = rsm.prediction_worst(perturbed, self.reference,
                                                                       order)
            self.assertEqual(position, expected)
            self.assertEqual(power_a, rsm.predict(perturbed, order)[expected])
            self.assertEqual(power_b, rsm.predict(self.reference, order)[expected])
            self.assertAlmostEqual(relative, math.expm1(1e-3), delta=1e-12)


class FitTest(ExportCase):
    def test_exact_model_passes(self):
        models = known_models()
        write_export(self.folder, models)
        export, outcomes = self.outcomes()
        self.assertEqual(len(export.states[0].runs), 45)
        for state in export.states:
            python, rank = rsm.fit(state.points, state.ln_p)
            self.assertEqual(rank, 28)
            np.testing.assert_allclose(python, models[state.cell, state.state], rtol=0, atol=1e-10)
        for outcome in outcomes.values():
            self.assertEqual(outcome.failures, [])

    def test_inert_factor(self):
        models = known_models(inert=(5,))
        write_export(self.folder, models, inert=(5,))
        export, outcomes = self.outcomes()
        self.assertEqual(export.inert, (False,) * 4 + (True, False))
        self.assertTrue(all(np.all(state.points[:, 4] == 0.0) for state in export.states))
        for state in export.states:
            python, rank = rsm.fit(state.points, state.ln_p, export.inert)
            self.assertEqual(rank, 21)
            self.assertTrue(np.all(python[rsm.inert_mask(export.inert)] == 0.0))
        for outcome in outcomes.values():
            self.assertEqual(outcome.failures, [])

        # Put rounding noise on one inert term
        tcl = {key: value.copy() for key, value in models.items()}
        tcl[CELLS[1], 1][rsm.TERMS.index("x2*x5")] = 1e-12
        write_export(self.folder, models, tcl, inert=(5,))
        _, outcomes = self.outcomes()
        failures = outcomes[CELLS[1], 1].failures
        self.assertEqual(len(failures), 1)
        self.assertIn("inert term x2*x5", failures[0])
        self.assertEqual(sum(bool(outcome.failures) for outcome in outcomes.values()), 1)


class LimitsTest(ExportCase):
    def setUp(self):
        super().setUp()
        models = known_models()
        tcl = {key: value.copy() for key, value in models.items()}
        tcl[CELLS[0], 1][0] += math.log1p(1.1e-6)
        write_export(self.folder, models, tcl)

    def test_repository_limit(self):
        self.assertEqual(rsm.read_limit(), 1e-6)

    def test_limit_decides(self):
        for value, status, summary in (("2e-6", 0, "4 passed, 0 failed"),
                                       ("1e-6", 1, "3 passed, 1 failed")):
            with self.subTest(limit=value):
                limits = write_limits(self.folder / "limits.tcl", value)
                result = run_script(self.folder, limits)
                self.assertEqual(result.returncode, status, result.stdout + result.stderr)
                self.assertEqual(result.stdout.splitlines()[-1], summary)

    def assert_refused(self, limits, words):
        result = run_script(self.folder, limits)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertIn(str(limits), result.stderr)
        self.assertIn(words, result.stderr)

    def test_key_missing(self):
        self.assert_refused(write_limits(self.folder / "limits.tcl", None),
                            "check_relative is missing")

    def test_not_a_number(self):
        limits = write_limits(self.folder / "limits.tcl", "abc")
        self.assert_refused(limits, "check_relative is not a positive number: 'abc'")
        self.assertIn(f"{limits}:5:", run_script(self.folder, limits).stderr)

    def test_not_positive(self):
        self.assert_refused(write_limits(self.folder / "limits.tcl", "-1e-6"),
                            "not a positive number")

    def test_file_missing(self):
        self.assert_refused(self.folder / "absent.tcl", "file is missing")


class ScreeningTest(ExportCase):
    def test_consistent_flags(self):
        write_export(self.folder, known_models(inert=(2, 5)), inert=(2, 5))
        export = rsm.read_export(self.folder)
        self.assertEqual(rsm.check_factors(export), [])
        self.assertIsNone(export.moves[2])
        self.assertIsNone(export.moves[5])
        result = run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "4 passed, 0 failed")

    def test_inert_factor_moves(self):
        write_export(self.folder, known_models(inert=(5,)), inert=(5,))
        row = f"{CELLS[1]},0,p5,plus,"
        def change(lines):
            number = line_of(lines, row)
            power = float(lines[number - 1].rsplit(",", 1)[1])
            lines[number - 1] = f"{row}{power * (1 + 1e-9):.17g}"
        edit(self.folder / "screening.csv", change)

        result = run_script(self.folder)
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(lines[-1], "4 passed, 1 failed")
        failures = [line for line in lines if line.startswith("factor ")]
        self.assertEqual(len(failures), 1, result.stdout)
        self.assertIn("x5 (p5) is flagged inert", failures[0])
        self.assertIn(f"{CELLS[1]} state 0 plus", failures[0])
        self.assertIn("1.000e-09", failures[0])

    def test_active_factor_still(self):
        write_export(self.folder, known_models(inert=(3,)))
        result = run_script(self.folder)
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(lines[-1], "4 passed, 1 failed")
        failures = [line for line in lines if line.startswith("factor ")]
        self.assertEqual(len(failures), 1, result.stdout)
        self.assertIn("x3 (p3) is flagged active", failures[0])


class GarbledTest(ExportCase):
    def setUp(self):
        super().setUp()
        write_export(self.folder, known_models())

    def edit(self, name, change):
        edit(self.folder / name, change)

    def assert_refused(self, where, words):
        result = run_script(self.folder)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertIn(where, result.stderr)
        self.assertIn(words, result.stderr)

    def test_ln_p_not_a_number(self):
        def change(lines):
            lines[4] = lines[4].rsplit(",", 1)[0] + ",n/a"
        self.edit("runs.csv", change)
        self.assert_refused("runs.csv:5:", "ln_p is not a number")

    def test_missing_file(self):
        (self.folder / "coefficients.csv").unlink()
        self.assert_refused("coefficients.csv", "missing")

    def test_term_missing(self):
        row = f"{CELLS[0]},1,x3,"
        def change(lines):
            self.line = next(n for n, text in enumerate(lines, 1) if text.startswith(row))
            del lines[self.line - 1]
        self.edit("coefficients.csv", change)
        self.assert_refused(f"coefficients.csv:{self.line}:", "term x4 where x3 is expected")

    def test_run_missing(self):
        row = f"{CELLS[1]},0,7,"
        self.edit("runs.csv", lambda lines: lines.remove(
            next(text for text in lines if text.startswith(row))))
        self.assert_refused("runs.csv:", f"{CELLS[1]} state 0 has no run 7")

    def test_screening_missing(self):
        (self.folder / "screening.csv").unlink()
        self.assert_refused("screening.csv", "missing")

    def test_power_not_a_number(self):
        row = f"{CELLS[0]},1,p2,minus,"
        def change(lines):
            self.line = line_of(lines, row)
            lines[self.line - 1] = row + "abc"
        self.edit("screening.csv", change)
        self.assert_refused(f"screening.csv:{self.line}:", "power is not a positive number")

    def test_side_unknown(self):
        row = f"{CELLS[1]},0,p4,plus,"
        def change(lines):
            self.line = line_of(lines, row)
            lines[self.line - 1] = lines[self.line - 1].replace(",plus,", ",middle,")
        self.edit("screening.csv", change)
        self.assert_refused(f"screening.csv:{self.line}:", "not 'middle'")

    def test_minus_row_missing(self):
        def change(lines):
            self.line = line_of(lines, f"{CELLS[1]},1,")
            del lines[line_of(lines, f"{CELLS[1]},1,p6,minus,") - 1]
        self.edit("screening.csv", change)
        self.assert_refused(f"screening.csv:{self.line}:",
                            f"{CELLS[1]} state 1 has no minus row for x6 (p6)")

    def test_screening_row_twice(self):
        row = f"{CELLS[0]},0,p1,plus,"
        def change(lines):
            self.line = line_of(lines, row)
            lines.append(lines[self.line - 1])
            self.line = len(lines)
        self.edit("screening.csv", change)
        self.assert_refused(f"screening.csv:{self.line}:", "plus row for p1 twice")

    def test_run_moved(self):
        row = f"{CELLS[1]},0,7,"
        def change(lines):
            self.line = next(n for n, text in enumerate(lines, 1) if text.startswith(row))
            fields = lines[self.line - 1].split(",")
            fields[3] = str(-float(fields[3]))
            lines[self.line - 1] = ",".join(fields)
        self.edit("runs.csv", change)
        self.assert_refused(f"runs.csv:{self.line}:", "run 7 lies at another point")


class ScriptTest(ExportCase):
    def test_passing_export(self):
        write_export(self.folder, known_models())
        result = run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "4 passed, 0 failed")

    def test_failing_export(self):
        models = known_models()
        tcl = {key: value.copy() for key, value in models.items()}
        tcl[CELLS[0], 1][0] += math.log1p(1.1e-6)
        write_export(self.folder, models, tcl)
        result = run_script(self.folder)
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(lines[-1], "3 passed, 1 failed")
        self.assertTrue(any(line.startswith(f"{CELLS[0]} state 1: prediction at run")
                            for line in lines))


if __name__ == "__main__":
    unittest.main(verbose=2)
