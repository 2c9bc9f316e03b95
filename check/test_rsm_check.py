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


def write_export(folder, models, tcl=None, inert=()):
    folder = Path(folder)
    tcl = tcl or models

    factors = ["# factors", "index,name,inert"]
    factors += [f"{index},p{index},{int(index in inert)}" for index in rsm.FACTORS]

    runs = ["# runs", ",".join(rsm.RUN_COLUMNS)]
    coefficients = ["# coefficients", "cell,state,term,coefficient"]
    for (cell, state), model in models.items():
        ln_p = rsm.model_matrix(DESIGN) @ model
        for run, (point, value) in enumerate(zip(DESIGN, ln_p)):
            runs.append(",".join([cell, str(state), str(run)]
                                 + [repr(float(x)) for x in point] + [repr(float(value))]))
        for term, value in zip(rsm.TERMS, tcl[cell, state]):
            coefficients.append(f"{cell},{state},{term},{float(value)!r}")

    for name, lines in (("factors", factors), ("runs", runs), ("coefficients", coefficients)):
        (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True, timeout=120)


class ExportCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="rsm_check_")
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def outcomes(self):
        export = rsm.read_export(self.folder)
        return export, {(state.cell, state.state): rsm.check_state(state, export.inert)
                        for state in export.states}


class ComparisonTest(unittest.TestCase):
    def setUp(self):
        self.reference = known_models()[CELLS[0], 0]

    def test_norm_limit(self):
        direction = np.random.default_rng(7).standard_normal(len(rsm.TERMS))
        direction *= np.linalg.norm(self.reference) / np.linalg.norm(direction)
        for scale, expected in ((0.9e-6, True), (1.1e-6, False)):
            perturbed = self.reference + scale * direction
            self.assertAlmostEqual(rsm.norm_ratio(perturbed, self.reference), scale, delta=1e-12)
            self.assertIs(rsm.coefficients_agree(perturbed, self.reference), expected)

    def test_prediction_limit(self):
        for relative, expected in ((0.9e-6, True), (1.1e-6, False)):
            perturbed = self.reference.copy()
            perturbed[0] += math.log1p(relative)
            self.assertIs(rsm.predictions_agree(perturbed, self.reference, DESIGN), expected)
            self.assertTrue(rsm.coefficients_agree(perturbed, self.reference))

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


class GarbledTest(ExportCase):
    def setUp(self):
        super().setUp()
        write_export(self.folder, known_models())

    def edit(self, name, change):
        path = self.folder / name
        lines = path.read_text().splitlines()
        change(lines)
        path.write_text("\n".join(lines) + "\n")
        return lines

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
