# Developing Roleak

Roleak's code is Tcl 8.6 in `tcl/`, loaded as the package `roleak` and driven by `bin/roleak`.
The independent checks are Python in `check/`, each reading the exports that one stage writes
under `build/` and working the figures again with NumPy and SciPy. You run every suite with
`make test`, which CI calls, and one Tcl suite with `tclsh tests/all.tcl NAME`.

## Layout of the package

Every command of `bin/roleak` lives in the file of its name, with a hyphen written as an
underscore (`roleak hard-points` in `tcl/hard_points.tcl`), and the procs of each file stand in the
namespace of the same name (`tcl/merge.tcl` holds only its command). The README's flow table
names the file of every stage. The other files hold what several stages share:

| File | Holds |
| --- | --- |
| `roleak.tcl` | the loader, build paths (`roleak::build`, `roleak::view`, `roleak::record_path` and the records of the statistical stages), settings, limits and the end marker of every deck |
| `cli.tcl` | the command line |
| `logic.tcl` | functions, `when` strings and the states of a cell |
| `lib.tcl` | the Liberty reader |
| `kit.tcl` | the kit's files, header, subckts and cell views |
| `deck.tcl` | the deck writer |
| `runner.tcl` | ngspice sessions and the result cache |
| `cost.tcl` | the solver cost ledger and table |
| `measure.tcl` | the session record reader, the solve ladder and the loader of a cell's records |
| `mechanism.tcl` | the split of a state's leakage by mechanism and device |
| `params.tcl` | the process parameters, their steps, the reach test and the reader of files of coded points |
| `points.tcl` | leakage at parameter points |
| `histogram.tcl` | the error histograms |
| `report.tcl` | number formats, medians and the revision stamp |
| `pending.tcl` | the reader of `signoff/pending` |

Calls run one way, from a file to the files that it reads, and no file calls back into one that
calls it. A proc whose name starts with a capital letter is private to its file. A stage that
hands work to a shared file passes its own procs along (`roleak::leakage::kind`), so the shared
file never names the stage. Those callbacks, and the parser that a session hands the runner, are
the only calls that run back at run time, and no file names them. `tests/structure.test` reads
every `roleak::NAME::` reference in `tcl/` and fails on a cycle, on a private proc called from
another file, on a command outside the file of its name, on a proc defined without its
`roleak::` namespace and on a computed namespace name. It also holds every package name that
`bin/`, `bench/` and the generators in `tests/cases/` use to a public proc or variable that the
package has. `roleak.tcl` fails with the file's name when a listed file is missing.

## Tests

The Tcl suites are `tcltest` files in `tests/`, mostly one per file of `tcl/`, and each runs in an interpreter of
its own. The Python suites are `unittest` files named `check/test_*.py`. A Tcl suite that skips a test,
prints no totals or exits with an error fails `make test` as a failed test does, while the Python
runner reports a skipped test without failing, so a Python test must never skip. No test is timed,
and a suite that needs ngspice runs it on a few cells and states in a scratch build under
`build/tests/`.

Every check or measurement that the project writes has short tests of these kinds:

| Kind | What the test holds |
| --- | --- |
| Limit | a case just inside and one just past each limit, on each side where the limit has two |
| Order | unequal values given in both orders wherever the code picks a worst, least or greatest |
| Bad input | a missing file and a garbled line or value, each of which must fail with a message that names it |
| Hand value | one figure of each kind that a report gives, worked out by hand in the test's comment or held against a second simulation, tightly enough to catch a factor of 2 or a swapped sense |
| Interpolation | a point off the grid in both axes, a point in the last interval, a grid point returned exactly and a point beyond the table, on a table whose corners all differ |

A test case that fails is never replaced by one that passes. It stays in, and the miss stands on
`signoff/pending` with its measured figure until the code meets it.

## Inputs

Files that the project writes for its tests, such as small Liberty, SPICE and Verilog cases and the
list of hard points, go in `tests/cases/`, with their generator beside them when one made them.
Files taken from elsewhere would go in `tests/fixtures/`, which no test needs yet, so the folder
does not exist. Every fixture is committed, although `.gitignore` hides `.spef`, `.def` and
`.log` files. A test of a wrong kit name uses the made-up name `nokit`.

## Planted faults

A fault is a patch in `tests/faults/` that plants a bug in a copy of the code, with a `[[fault]]`
entry in `signoff/roleak.toml` that names the command expected to catch it and what it says. The
patch's first lines say that it is a deliberate test bug, and its comments claim nothing false. A
fault is added with the part that it tests, and the product never carries a switch that turns a
bug on.

## Runs and seeds

Every ngspice session runs on one thread in its own folder under `build/runs/`. A random draw
takes a fixed seed from `config/cells.tcl`, which an environment variable can override for a review
draw. The gates run on the fixed seeds, and a review draw with another seed gives a score. Solver
and sampling limits are counts of iterations and samples, never seconds.
