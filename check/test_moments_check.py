# Moments check tests

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
import scipy.integrate

sys.path.insert(0, str(Path(__file__).resolve().parent))
import moments_check as moments
import test_hybrid_check as hybrid_tests
import test_rsm_check as rsm_tests

SCRIPT = Path(__file__).resolve().parent / "moments_check.py"
CELLS = rsm_tests.CELLS
INERT = hybrid_tests.INERT
SIGMA = 1.0 / 3.0
CENTRE = -24.7

# Cross terms between active factors, upper triangle, zero-based
CROSS = {(0, 1): 0.04, (0, 3): -0.03, (1, 2): 0.05, (2, 3): 0.02}


def cross_of(entries):
    matrix = np.zeros((6, 6))
    for (i, j), value in entries.items():
        matrix[i, j] = value
    return matrix


def linear(slope):
    pieces = np.zeros((6, 2, 2))
    pieces[0, :, 0] = slope
    return 0.0, pieces, np.zeros((6, 6))


def lognormal(slope, sigma):
    """Closed-form mean and sigma of exp(slope x) for x ~ N(0, sigma^2)."""
    spread = (slope * sigma) ** 2
    mean = math.exp(spread / 2.0)
    return mean, mean * math.sqrt(math.expm1(spread))


def relative(value, reference):
    return abs(value - reference) / abs(reference)


def annex_lines(models, pieces, listed=(), named=None, carlo=(), carlo_rows=()):
    named = listed if named is None else named
    lines = ["# Written by test_moments_check", "# Run synthetic"]
    lines += [f"# Left out by the unseen-point gate: {cell} state {state} (!A&B), 9.00%"
              for cell, state in named]
    lines += [f"# Left out by the Monte Carlo gate: {cell} state {state} (!A&B), mean 1.00%, sigma 16.00%"
              for cell, state in carlo]
    lines.append(",".join(moments.ANNEX_COLUMNS))
    for (cell, state), model in models.items():
        if (cell, state) in listed or ((cell, state) in carlo and (cell, state) not in carlo_rows):
            continue
        values = moments.figures(model[0], pieces[cell, state],
                                 moments.cross_matrix(model[13:]), SIGMA)
        text = {"cell": cell, "state": str(state), "when": "!A&B", "class": "Y=1",
                "nodes per half": str(moments.NODES)}
        text.update({column: f"{value:.17g}" for column, value in values.items()})
        lines.append(",".join(text[column] for column in moments.ANNEX_COLUMNS))
    return lines


def header_of(lines):
    return next(number for number, text in enumerate(lines) if not text.startswith("#"))


class QuadratureTest(unittest.TestCase):
    def test_linear_closed_form(self):
        for slope in (0.6, -1.5):
            with self.subTest(slope=slope):
                mean, sigma = moments.integrate(*linear(slope), SIGMA)
                expected_mean, expected_sigma = lognormal(slope, SIGMA)
                self.assertLess(relative(mean, expected_mean), 1e-9)
                self.assertLess(relative(sigma, expected_sigma), 1e-9)
        mean, sigma = moments.integrate(*linear(0.6), SIGMA)
        self.assertAlmostEqual(mean, 1.0202013, delta=1e-7)
        self.assertAlmostEqual(sigma, 0.2061, delta=1e-4)

    def test_wide_nodes(self):
        # Nodes spread by sqrt(2) give exp(0.04) sqrt(exp(0.08) - 1) = 0.3003 for a = 0.6
        mean, sigma = moments.integrate(*linear(0.6), SIGMA * math.sqrt(2.0))
        self.assertAlmostEqual(sigma, 0.300, delta=1e-3)
        self.assertGreater(relative(sigma, lognormal(0.6, SIGMA)[1]), 0.4)

    def test_node_count_converged(self):
        steep = hybrid_tests.HAND * np.array([1.8, 3.5])
        self.assertGreater(np.abs(steep[..., 0]).max(), 1.5)
        for name, pieces in (("hand", hybrid_tests.HAND), ("steep", steep)):
            with self.subTest(model=name):
                found = moments.integrate(CENTRE, pieces, cross_of(CROSS), SIGMA)
                finer = moments.integrate(CENTRE, pieces, cross_of(CROSS), SIGMA,
                                          2 * moments.NODES)
                for value, reference in zip(found, finer):
                    self.assertLess(relative(value, reference), 1e-10)

    def test_two_axes_against_dblquad(self):
        pieces = np.zeros((6, 2, 2))
        pieces[0] = [[-0.42, 0.11], [0.37, -0.06]]
        pieces[2] = [[0.85, 0.02], [0.61, 0.19]]
        cross = cross_of({(0, 2): 0.21})
        self.assertEqual(moments.active_axes(pieces, cross), [0, 2])

        def ln_p(y, x):
            value = 0.21 * x * y
            for index, z in ((0, x), (2, y)):
                linear, quadratic = pieces[index, int(z > 0.0)]
                value += linear * z + quadratic * z * z
            return value

        def density(z):
            return math.exp(-0.5 * (z / SIGMA) ** 2) / (SIGMA * math.sqrt(2.0 * math.pi))

        # Integrate each quadrant apart so no kink lies inside a panel
        reach = 10.0 * SIGMA
        sums = []
        for power in (1, 2):
            total = 0.0
            for x_low, x_high in ((-reach, 0.0), (0.0, reach)):
                for y_low, y_high in ((-reach, 0.0), (0.0, reach)):
                    total += scipy.integrate.dblquad(
                        lambda y, x: density(x) * density(y) * math.exp(power * ln_p(y, x)),
                        x_low, x_high, y_low, y_high, epsabs=1e-14, epsrel=1e-13)[0]
            sums.append(total)
        nominal = math.exp(CENTRE)
        expected = nominal * sums[0], nominal * math.sqrt(sums[1] - sums[0] ** 2)

        found = moments.integrate(CENTRE, pieces, cross, SIGMA)
        for value, reference in zip(found, expected):
            self.assertLess(relative(value, reference), 1e-8)

    def test_transmission_hand_case(self):
        # Slopes at nominal (0.3 + 0.5) / 2 = 0.4, -0.3, 1.0 and 0
        # sum (d sigma)^2 = (0.16 + 0.09 + 1.0) / 9 = 0.1388888889, root 0.3726779962
        # TOM sigma = 2e-11 * 0.3726779962 = 7.453559925e-12 W
        pieces = np.zeros((6, 2, 2))
        pieces[:4, :, 0] = [[0.3, 0.5], [-0.2, -0.4], [1.1, 0.9], [0.25, -0.25]]
        pieces[:4, :, 1] = 0.3
        mean, sigma = moments.transmission(math.log(2e-11), pieces, SIGMA)
        self.assertAlmostEqual(mean, 2e-11, delta=1e-24)
        self.assertAlmostEqual(sigma, 7.453559925e-12, delta=1e-21)


class AxesTest(unittest.TestCase):
    def test_zero_factor_left_out(self):
        self.assertEqual(moments.active_axes(hybrid_tests.HAND, cross_of(CROSS)), [0, 1, 2, 3])
        self.assertEqual(moments.active_axes(np.zeros((6, 2, 2)), np.zeros((6, 6))), [])

    def test_cross_only_factor_kept(self):
        for entry in ((1, 4), (4, 5)):
            with self.subTest(pair=entry):
                cross = cross_of({**CROSS, entry: 0.05})
                axes = moments.active_axes(hybrid_tests.HAND, cross)
                self.assertEqual(axes, sorted({0, 1, 2, 3, *entry}))

        # Check that the kept factor moves the moments
        pieces = np.zeros((6, 2, 2))
        pieces[1] = hybrid_tests.HAND[1]
        alone = moments.integrate(CENTRE, pieces, np.zeros((6, 6)), SIGMA)
        coupled = moments.integrate(CENTRE, pieces, cross_of({(1, 4): 0.3}), SIGMA)
        self.assertGreater(relative(coupled[1], alone[1]), 1e-4)

    def test_no_axis(self):
        pieces = np.zeros((6, 2, 2))
        cross = np.zeros((6, 6))
        values = moments.figures(math.log(3e-12), pieces, cross, SIGMA)
        self.assertEqual(moments.active_axes(pieces, cross), [])
        self.assertAlmostEqual(values["mean (W)"] / 3e-12, 1.0, places=14)
        self.assertEqual(values["sigma (W)"], 0.0)

    def test_export_axes(self):
        models = rsm_tests.known_models(inert=INERT)
        pieces = hybrid_tests.known_pieces(models)
        for key, model in models.items():
            cross = moments.cross_matrix(model[13:])
            self.assertEqual(moments.active_axes(pieces[key], cross), [0, 1, 2, 3])


class AnnexCase(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="moments_check_")
        folder = Path(self.scratch.name)
        self.rsm = folder / "rsm"
        self.hybrid = folder / "hybrid"
        self.annex = folder / "annex.csv"
        self.rsm.mkdir()
        self.models = rsm_tests.known_models(inert=INERT)
        self.pieces = hybrid_tests.known_pieces(self.models)
        rsm_tests.write_export(self.rsm, self.models, inert=INERT)
        hybrid_tests.write_hybrid(self.hybrid, self.models, self.pieces)
        self.write_annex()

    def tearDown(self):
        self.scratch.cleanup()

    def write_annex(self, listed=(), named=None, carlo=(), carlo_rows=()):
        lines = annex_lines(self.models, self.pieces, listed, named, carlo, carlo_rows)
        self.annex.write_text("\n".join(lines) + "\n")

    def set_field(self, start, column, change):
        """Change one field of the row that begins with start and return its line."""
        lines = self.annex.read_text().splitlines()
        header = lines[header_of(lines)].split(",")
        number = rsm_tests.line_of(lines, start)
        fields = lines[number - 1].split(",")
        position = header.index(column)
        fields[position] = change(fields[position])
        lines[number - 1] = ",".join(fields)
        self.annex.write_text("\n".join(lines) + "\n")
        return number

    def list_state(self, cell, state):
        hybrid_tests.set_field(self.hybrid / "gate.csv", f"{cell},{state},", "listed", "1")

    def run_script(self, limits=None):
        command = [sys.executable, str(SCRIPT), str(self.rsm), str(self.hybrid), str(self.annex)]
        if limits is not None:
            command += ["--limits", str(limits)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        self.output = result.stdout + result.stderr
        return result

    def assert_summary(self, status, summary):
        result = self.run_script()
        self.assertEqual(result.returncode, status, self.output)
        self.assertEqual(result.stdout.splitlines()[-1], summary)
        return result.stdout.splitlines()

    def assert_refused(self, where, *words, limits=None):
        result = self.run_script(limits)
        self.assertEqual(result.returncode, 2, self.output)
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertTrue(result.stderr.startswith(f"moments_check: {where}"), result.stderr)
        for word in words:
            self.assertIn(word, result.stderr)


class ComparisonTest(AnnexCase):
    def test_exact_annex_passes(self):
        lines = self.assert_summary(0, "4 passed, 0 failed")
        self.assertTrue(lines[0].startswith(f"moments_check: {self.annex} against"), lines[0])
        self.assertIn("4 kept states, 0 listed", lines[0])
        for cell in CELLS:
            line = next(text for text in lines if text.startswith(f"{cell}: "))
            self.assertIn("2 of 2 states passed", line)
            self.assertIn("sigma/mean", line)

    def test_limit(self):
        for column, name in (("mean (W)", "mean"), ("sigma (W)", "sigma")):
            for margin, status in ((0.9e-6, 0), (1.1e-6, 1)):
                with self.subTest(column=column, margin=margin):
                    self.write_annex()
                    self.set_field(f"{CELLS[0]},1,", column,
                                   lambda text: f"{float(text) * (1.0 + margin):.17g}")
                    lines = self.assert_summary(status, f"{4 - status} passed, {status} failed")
                    failures = [line for line in lines if line.startswith(f"{CELLS[0]} state")]
                    self.assertEqual(len(failures), status, lines)
                    if status:
                        self.assertTrue(failures[0].startswith(
                            f"{CELLS[0]} state 1: {name} is "), failures)
                        self.assertTrue(failures[0].endswith("1.100e-06 apart"), failures)


class GarbledTest(AnnexCase):
    def test_not_a_number(self):
        line = self.set_field(f"{CELLS[1]},0,", "sigma (W)", lambda text: "n/a")
        self.assert_refused(f"{self.annex}:{line}:", "sigma (W) is not a number: 'n/a'")

    def test_not_positive(self):
        for column, value, words in (("mean (W)", "0", "mean (W) is not a positive number: '0'"),
                                     ("sigma (W)", "-1e-12", "sigma (W) is negative: '-1e-12'")):
            with self.subTest(column=column):
                self.write_annex()
                line = self.set_field(f"{CELLS[0]},0,", column, lambda text: value)
                self.assert_refused(f"{self.annex}:{line}:", words)

    def test_node_count(self):
        for value, words in (("-1", "nodes per half is -1, below 0"),
                             ("24.5", "nodes per half is not an integer: '24.5'")):
            with self.subTest(value=value):
                self.write_annex()
                line = self.set_field(f"{CELLS[1]},1,", "nodes per half", lambda text: value)
                self.assert_refused(f"{self.annex}:{line}:", words)

    def test_node_count_axes(self):
        for value in ("0", "1"):
            with self.subTest(value=value):
                self.write_annex()
                self.set_field(f"{CELLS[1]},1,", "nodes per half", lambda text: value)
                lines = self.assert_summary(1, "3 passed, 1 failed")
                self.assertIn(f"{CELLS[1]} state 1: {value} nodes per half in the annex for "
                              "4 active axes", lines)

    def test_wrong_header(self):
        for old, new, words in (("TOM sigma (W)", "TOM sigma", "column TOM sigma (W) is missing"),
                                ("class,", "class,slope,", "column 'slope' is not expected")):
            with self.subTest(words=words):
                self.write_annex()
                lines = self.annex.read_text().splitlines()
                header = header_of(lines)
                lines[header] = lines[header].replace(old, new)
                self.annex.write_text("\n".join(lines) + "\n")
                self.assert_refused(f"{self.annex}:{header + 1}:", words)

    def test_duplicate_state(self):
        lines = self.annex.read_text().splitlines()
        lines.append(lines[rsm_tests.line_of(lines, f"{CELLS[0]},1,") - 1])
        self.annex.write_text("\n".join(lines) + "\n")
        self.assert_refused(f"{self.annex}:{len(lines)}:", f"{CELLS[0]} state 1 is given twice")

    def test_no_rows(self):
        lines = self.annex.read_text().splitlines()
        self.annex.write_text("\n".join(lines[:header_of(lines) + 1]) + "\n")
        self.assert_refused(f"{self.annex}: holds no states")

    def test_unknown_state(self):
        lines = self.annex.read_text().splitlines()
        lines.append("sky130_fd_sc_hd__inv_1,0," + lines[-1].split(",", 2)[2])
        self.annex.write_text("\n".join(lines) + "\n")
        self.assert_refused(f"{self.annex}:{len(lines)}:",
                            "sky130_fd_sc_hd__inv_1 state 0 is not in the hybrid export")

    def test_limit_missing(self):
        limits = Path(self.scratch.name) / "limits.tcl"
        limits.write_text("# limits\ncheck_relative         1e-6\n")
        self.assert_refused(f"{limits}:", "limit process_span_sigmas is missing", limits=limits)


class StatesTest(AnnexCase):
    def test_listed_state_present(self):
        self.list_state(CELLS[1], 0)
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertIn("3 kept states, 1 listed", lines[0])
        line = rsm_tests.line_of(self.annex.read_text().splitlines(), f"{CELLS[1]},0,")
        self.assertIn(f"{CELLS[1]} state 0: listed in gate.csv but present in the annex at "
                      f"{self.annex}:{line}", lines)

    def test_listed_state_left_out(self):
        self.list_state(CELLS[1], 0)
        self.write_annex(listed=[(CELLS[1], 0)])
        lines = self.assert_summary(0, "3 passed, 0 failed")
        self.assertTrue(any(line.startswith(f"{CELLS[1]}: 1 of 1 states passed")
                            for line in lines), lines)

    def test_kept_state_missing(self):
        self.write_annex(listed=[(CELLS[0], 0)], named=())
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertIn(f"{CELLS[0]} state 0: kept state has no row in the annex", lines)

    def test_kept_state_named_left_out(self):
        self.write_annex(named=[(CELLS[0], 1)])
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertIn(f"{CELLS[0]} state 1: kept in gate.csv but named as left out in "
                      f"{self.annex}", lines)

    def test_listed_state_not_named(self):
        self.list_state(CELLS[1], 0)
        self.write_annex(listed=[(CELLS[1], 0)], named=())
        lines = self.assert_summary(1, "3 passed, 1 failed")
        self.assertIn(f"{CELLS[1]} state 0: listed in gate.csv but not named as left out in "
                      f"{self.annex}", lines)

    def test_monte_carlo_left_out(self):
        self.write_annex(carlo=[(CELLS[0], 1)])
        lines = self.assert_summary(0, "3 passed, 0 failed")
        self.assertTrue(any(line.startswith(f"{CELLS[0]}: 1 of 1 states passed")
                            for line in lines), lines)

    def test_monte_carlo_left_out_present(self):
        self.write_annex(carlo=[(CELLS[0], 1)], carlo_rows=[(CELLS[0], 1)])
        lines = self.assert_summary(1, "3 passed, 1 failed")
        line = rsm_tests.line_of(self.annex.read_text().splitlines(), f"{CELLS[0]},1,")
        self.assertIn(f"{CELLS[0]} state 1: left out by the Monte Carlo gate but present in the "
                      f"annex at {self.annex}:{line}", lines)

    def test_left_out_garbled(self):
        text = self.annex.read_text().replace(
            "# Run synthetic", "# Run synthetic\n# Left out by the unseen-point gate: somewhere")
        self.annex.write_text(text)
        self.assert_refused(f"{self.annex}:3:", "cannot read the left-out line")


if __name__ == "__main__":
    unittest.main(verbose=2)
