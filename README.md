# Roleak

Roleak is leakage QA for the sky130_fd_sc_hd standard cells. It measures the leakage of every
input state of a cell in ngspice, holds the kit's shipped Liberty against those measurements, and
writes Liberty of its own from them. Later releases add a statistical annex built with the hybrid
model of "Process Variation-Aware Estimation of Static Leakage Power in Nano CMOS".

## Set-up

You need a Debian machine with these on PATH:

| Tool | Used for |
| --- | --- |
| tclsh 8.6 with tcllib | the flow itself |
| ngspice 45 | every measurement |
| magic | extracting each cell's layout for its junction geometry |
| sta (OpenSTA 3.1) | reading the written Liberty back and writing a path as SPICE |
| yosys | reading the written Liberty and mapping the small designs |
| gnuplot | drawing the error histograms |
| GNU time | the CPU seconds of every ngspice session |
| signoff | the project's sign-off |
| python3 with NumPy and SciPy | the independent checks of the statistical stages |

`PDK_ROOT` must point at the folder that holds `sky130A`. On a fresh machine, `bash .ci/run`
installs the Debian and Python packages and runs everything that CI runs.

The two commands that do all of the work are:

    make          # characterise the default and companion cells at tt_025C_1v80 and tt_100C_1v80,
                  # then screen the process parameters and fit the response surface at tt_025C_1v80
    make test     # run the test suites

`DEVELOPERS.md` says how the code and its tests are laid out and what every test must hold.

The cell list in `config/cells.tcl` holds the six default cells and four companion cells
(inv_1, nand2_1, nor2_1 and clkinvlp_2), which give ABC the inverter and two-input NAND and NOR
that mapping needs. `make` writes one Liberty file per cell to `build/cells/CORNER/`, the merged
library of the cells that pass to `build/lib/CORNER/`, and the kit comparison with its histograms
and the mapping summary to `reports/`. Set `CORNER` or `CELLS` on the command line to run one
corner or another cell list, for example `make CORNER=tt_100C_1v80 CELLS=sky130_fd_sc_hd__ebufn_8`.

## Library QA

`make library-qa` runs the kit reader, the netlist stage, leakage and the kit comparison on every
cell of the corner that has a function, no ff, latch or statetable group, and shipped leakage (347
cells at tt_025C_1v80). Add `CAPACITANCE=1` to measure pin capacitance as well. It writes
`reports/library_qa_CORNER.md` with the cells compared and refused, the kit medians counted in
bands and the 20 worst states.

Every stage works cell by cell. A cell that cannot be run is refused with its reason, the other
cells' records are still written, and the stage exits non-zero with the count of each. Nothing
stands in for a refused cell. `make library-qa` likewise writes its summary and then exits
non-zero when a cell was refused.

## Sign-off

The project's sign-off is the machine's `signoff` command, configured in `signoff/roleak.toml`:

    make signoff

`samples/` holds one written cell per corner (ebufn_8 at tt_025C_1v80 and nand2_1 at
tt_100C_1v80), made by `bin/roleak liberty`, and the sign-off requires a fresh build to give the same
figures within 1%.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on `signoff/pending`, which lists every part of the specification that is not met or not built
yet, each with its reason and measured figure.

## Flow

| Stage | Command | Code | Writes |
| --- | --- | --- | --- |
| Kit reader | `bin/roleak views` | `tcl/views.tcl` | `build/views/CORNER/` (header and cell records) |
| Run-time models | `bin/roleak models` | `tcl/models.tcl` | `build/models/CORNER.spice` |
| Netlists | `bin/roleak netlists` | `tcl/netlists.tcl` | `build/netlists/CELL.spice`, the kit subckt with each device's `ad`, `as`, `pd` and `ps` from the layout |
| Leakage | `bin/roleak leakage` | `tcl/leakage.tcl` | `build/meas/CORNER/CELL.leak`, and under `kit/` the same for the kit's own netlist |
| Capacitance | `bin/roleak capacitance` | `tcl/capacitance.tcl` | `build/meas/CORNER/CELL.cap`, one ngspice session for every four side states of a pin, and under `kit/` the same |
| Kit comparison | `bin/roleak compare` | `tcl/compare.tcl` | `reports/kit_comparison_CORNER.csv` and `.md`, with each state's split by mechanism and histograms of the state error per class, per cell and per dominant device type in `reports/histograms/` |
| Liberty writer | `bin/roleak liberty` | `tcl/liberty.tcl` | `build/cells/CORNER/CELL.lib` |
| Merge | `bin/roleak merge` | `tcl/merge.tcl` | `build/lib/CORNER/sky130_fd_sc_hd__CORNER.lib` |
| Read-back | `bin/roleak readback` | `tcl/readback.tcl` | OpenSTA's `report_power` against the measurements |
| Units | `bin/roleak units` | `tcl/units.tcl` | the written values against the header's units |
| Path cross-check | `bin/roleak paths` | `tcl/paths.tcl` | `build/paths/CORNER/`, a path through every listed cell written by OpenSTA's `write_path_spice` and held against the deck writer's port order and supplies |
| Mapping | `bin/roleak mapping` | `tcl/mapping.tcl` | `reports/mapping_CORNER.md`, the designs in `tests/cases/` mapped with `abc -liberty` and proved equal to their sources |
| Rules | `bin/roleak rules` | `tcl/rules.tcl` | `build/rules/CORNER/shipped.tsv` and `written.tsv`, the findings of the rule engine on the shipped file and every written file, and `reports/rules_CORNER.md` |
| Screening | `bin/roleak screening` | `tcl/screening.tcl` | `reports/screening_CORNER.md`, the reach test and the ranked process parameters |
| Response surface | `bin/roleak rsm` | `tcl/rsm.tcl` | `build/rsm/CORNER/` and `reports/rsm_CORNER.md` |
| Hybrid model | `bin/roleak hybrid` | `tcl/hybrid.tcl` | `build/hybrid/CORNER/` and `reports/hybrid_CORNER.md`, with the unseen-point gate |
| Lookup table | `bin/roleak table` | `tcl/table.tcl` | `build/annex/CORNER/table.csv`, `build/table/CORNER/` and `reports/table_CORNER.md` |
| Monte Carlo | `bin/roleak montecarlo` | `tcl/montecarlo.tcl` | `build/montecarlo/CORNER/` and `reports/montecarlo_CORNER.md`, with the Monte Carlo gate |
| Moments and annex | `bin/roleak moments` | `tcl/moments.tcl` | `build/annex/CORNER/annex.csv` and `reports/moments_CORNER.md` |
| Hard points | `bin/roleak hard-points` | `tcl/hard_points.tcl` | `reports/hard_points_CORNER.md` |
| Library QA | `bin/roleak library-qa` | `tcl/library_qa.tcl` | `reports/library_qa_CORNER.md` |
| Solver cost | `bin/roleak cost` | `tcl/cost.tcl` | the cost table of the stages named |

Every leakage deck holds each input at a rail and leaves every output open, so a three-state
output whose driver is off floats where the cell's own leakage currents balance. ebufn_8's disabled
states (`!A&TE_B` and `A&TE_B`) are written for that open output, and a bus that holds Z at a rail
gives them other values.

Every command takes `-corner NAME` and a list of cells, and defaults to `config/cells.tcl`. The
specification's limits are in `config/limits.tcl`, which is locked.

Stages run their ngspice sessions on as many workers as `nproc` gives, or `ROLEAK_JOBS`, each
session on one thread.

A leakage record is read back before any stage uses it. `compare`, `liberty`, `merge`, `readback`,
`units`, `rules`, `library-qa` and the screening's centre check sum V times I again over the
record's own supply currents and refuse, by name, a record whose `power` differs from that sum by
more than 1e-9 relative (`readback_power` in `tcl/measure.tcl`, a tolerance of the project's own),
or whose current for a supply above 0 V is missing or not a number.

## Leakage by mechanism

The leakage session of the layout netlist also prints, in every state, the BSIM4 operating-point
values of each device (`id`, `igidl`, `igisl`, `igs`, `igd`, `igb`, `ibd`, `ibs`, `isub`, `vgs`,
`vds` and `vth`, read as `@m.xcell.x0.msky130_fd_pr__nfet_01v8[id]`). An nfet is read in the
frame with VGND at 0 V and a pfet in the frame with VPWR at 0 V, where its own body rail is at
0 V. Each state's record then carries a split of its current by mechanism.

A device is off when max(vgs, vgs - vds) is at most vth, with ngspice's signs turned for a pfet.
The supplies that are not at 0 V, and every net that on devices join to them, form the high side.
Each current that leaves the high side is attributed once, where it leaves: an off device's
channel current, GIDL or GISL, a junction current or impact ionisation (`isub`). A stack of off
devices therefore counts its current once, and the channel current of an on device, which at the
leakage deck's tolerances is solver residue, is never used. `isub` is not among the quantities
that the design names, but without it the nfets' body currents miss I(VNB) by far more than the
check allows (inv_1 at A=0, tt_025C_1v80, in the leakage run at 4a98778: 8.2e-17 A of isub in
7.1e-16 A), so it is read and reported as its own part.

Two checks hold the split to the supply currents of the same session:

| Check | Limit | When it misses |
| --- | --- | --- |
| the body currents of the devices on each body rail against that rail's own current | 1e-3 of the larger of the body rails' currents | the split is void for the state |
| the attributed currents against the current that the supplies deliver | 1% of the delivered current | the split is void for the state |

The larger of the body rails sets the scale because a rail that carries 1e-24 A carries only
rounding. A void split is named with its reason in the kit comparison, and its state counts as
`void` in the histograms. A device line missing from ngspice's output fails the session. The
kit's model cards set `igcmod` and `igbmod` to 0, so gate current is not modelled, and the report
says so once. A card that sets either makes every split void, and a gate current printed where no
card models it makes that state's split void.

The kit comparison gives, per state, each part's share, the dominant mechanism and device type,
and the device (instance, model and W) that carries most of the current at VPWR and at VPB, with
a summary of states and median absolute error per dominant device type. You can see there which
devices the shipped tables and this kit's models disagree on.

In the CI run at 614929c, 124 of the 144 states of the ten listed cells at tt_025C_1v80 are
carried mostly by GIDL and GISL in pfet_01v8_hvt devices, with a median absolute error of 74.9%,
and the other 20 by the channel of an off nfet_01v8, with 42.8%. The measurement lies above the
shipped value in 96 of those 124 states and below it in 19 of the 20. At tt_100C_1v80 the channel
carries 137 states and the junction 7, split by type into 69 nfet_01v8 states (median 90.3%) and
75 pfet_01v8_hvt states (96.4%), and every measurement but one lies below the shipped value.

## Rule engine

`bin/roleak rules` reads every cell of the shipped Liberty file of the corner and every written
file, with the measurement records where a cell has them, and writes one finding a line: the
cell, the state's `when` (empty for a rule on the cell or a pin), the rule, the measured and
shipped values in the header's unit, the reason and the edit that you would make in the Liberty
file.

| Rule | Fires when |
| --- | --- |
| `state-missing` | no `when` holds in a state |
| `state-duplicated` | more than one `when` holds in a state |
| `when-contradicts-function` | a `when` names a pin that is not an input or an output, can never be true, or fixes an output to a value that the function cannot give |
| `leakage-range` | `cell_leakage_power` lies below the least or above the greatest state |
| `related-pg-pin-missing` | a `leakage_power` group has no `related_pg_pin` |
| `units` | a header unit differs from the shipped header, or a value lies within a factor of `units_factor` (2, in `config/cells.tcl`) of a power of 1000 other than 1 from its measurement |
| `state-against-measurement` | a state's value is more than a factor of `measurement_factor` (2, in `config/cells.tcl`) above or below its measurement |
| `three-state-capacitance-missing` | a pin with `three_state` has no capacitance |

A state is an input vector and, for a cell with an `ff`, `latch` or `statetable` group, a value
of each stored bit that the inputs allow: an enabled latch holds its data, an asserted clear or
preset fixes the bit, and a statetable row that matches the inputs whatever the node holds fixes
the node. A `when` may name an output, and holds only where the output takes that value. The rule
engine gives a state's `when` with the outputs that show its stored bits (`CLK&D&!Q`). A finding
in a written file fails the stage, and so `make`.

The factor of `state-against-measurement` is a project setting, not a limit of the specification.
Its reason gives the ratio and what carries the measured current, from the state's split by
mechanism: the dominant mechanism and its share, the device model that carries most of the current
and the device, with its parallel fingers taken together, of greatest current over the supplies,
with its model, width, share of the state and main mechanism. Where the split is void, the reason
says why. A value that the `units` rule takes for a unit error is reported by that rule alone,
since the edit is the same. Where a record lists a vector more than once, the state of greatest
power is taken. A measured state whose record has no split by mechanism stops the stage and names
the record, because such a record predates the split and you must run the leakage stage again.

## Solver settings and cost

Every leakage deck solves each state with `vntol` at 10 uV and the direct Newton bounded at 5000
iterations (`itl1`), then with gmin and source stepping, and never with the transient fallback. At
ngspice's default `vntol` of 1 uV the widest cells crawl (one state of nor4b_4 took 63,223
iterations when its deck from `make` at e9e40f7 was profiled), and `vntol-1e-6` in
`tests/simulation.test` holds every state of the listed cells at 10 uV within 1e-3 of its power at
1 uV (2.2e-4 at most when it ran at f6dc3fe). A session that runs to its end but fails a check is
solved again with the next setting of the ladder in `tcl/measure.tcl`, in this order. The cells that
each setting rescues are those of `make` and `make library-qa` at f6dc3fe and of the Monte Carlo
draws at 9b19ee9 (seed 7) and aea3715 (seed 8):

| Setting | Change from the first | Rescues |
| --- | --- | --- |
| `default` | none | |
| `reltol_1e-5` | reltol 1e-5 | operating points that the first setting cannot find (fa_1, nor4b_4 and nand2_1 at some parameter points) |
| `abstol_1e-18` | abstol 1e-18 | supply currents that cancel only at a tighter abstol (nand3_4 and o2111ai_4) |
| `vntol_1e-4` | vntol 100 uV | an operating point that only a looser node tolerance finds (mux4_2 at Monte Carlo samples `mc_103` of seed 7 and `mc_141` of seed 8) |

The order is that of the cell points rescued per CPU second in the cost tables of `make` and
`make statistics` at f6dc3fe. `make library-qa` runs the same settings in its own order, `default`,
`abstol_1e-18`, `reltol_1e-5` and `vntol_1e-4` (`solve_order` in `tcl/library_qa.tcl`), because
over the whole library only the tighter abstol rescues a cell: in the run at d55726c reltol 1e-5
came second, rescued none of the four cells that it was given, and further solves took 3.90% of
the 146.8 ngspice CPU seconds. Run again at db9648e in the new order from the same cache, the
further solves took 3.26% of the 145.8 seconds that the sessions had taken. A setting of gmin 1e-21 was dropped because it
rescued no cell point in any of them. A session whose ngspice exits with an error is not solved again, since
another setting cannot mend it. ngspice also exits with an error when the last op of a deck fails
and no plot is left, and such a session is taken as finished when it printed its end marker and
no other error, so that its check decides.

The runner times every ngspice process with GNU time and keeps its CPU seconds with the result in
the cache, so a cache folder written before the timing is run again. Each stage books its sessions
to their settings, prints its rows when it ends and writes `build/cost/CORNER/STAGE.tsv`, whose
title line names the revision, the cell count and whether the stage ended cleanly. A stage removes
its file when it starts. `bin/roleak cost ?STAGE ...?` prints the table that `make`,
`make statistics` and `make library-qa` end with:

| Column | Meaning |
| --- | --- |
| started | sessions that ngspice ran in this run |
| cached | sessions answered from the cache |
| again | sessions of a later setting, each one solved again |
| CPU s | CPU seconds of the sessions started |
| stored s | CPU seconds that the cached sessions took when they ran |
| rescued | cells on one netlist, or cell points, that a later setting answered |
| failed | cells on one netlist, or cell points, that the setting left failed |

The table names the run of every file that it reads. Its last line gives the share of the further
solves in the CPU seconds run now, and apart in those that the cached sessions took when they ran,
which count in every stage that shares them. The command fails when the further solves take more
than `further_solves_pct` (5%, in `config/cells.tcl`) of the seconds run now, or of the cached
seconds when nothing ran.

## Path cross-check and mapping

`bin/roleak paths` chains one instance of every listed cell, first input to first output, and has
OpenSTA write the path as SPICE with `write_path_spice`, timed with the shipped Liberty of the
corner because the written files carry no arcs. OpenSTA 3.1 takes the last word of every X line in
a subckt for the name of another subckt, which for a kit device line is `l=150000u`, so the subckt
file that it reads keeps each cell's port line and includes the devices from a body file under
`build/paths/CORNER/bodies/`. Every instance line must list the cell's ports in the order that the
deck writer binds them, with a source on each supply at the bound level. ngspice cannot run the
written transient, because OpenSTA joins the stages with 1e-4 ohm resistors and the first step
fails, so the check solves an operating point of a copy and requires every stage output to sit
within 10% of the rail that the cells' functions give.

`bin/roleak mapping` reads every written file in Yosys, which must print no warning, and maps
`tests/cases/adder4.v` and `tests/cases/mux4.v` with `abc -liberty`, then proves each mapped
netlist equal to its source with a SAT miter. While the merged library lacks an inverter and a
two-input NAND or NOR, the designs are mapped to `build/mapping/CORNER/candidates.lib`, a library
of every listed cell's candidate group that no sign-off reads, and the stage fails unless
`signoff/pending` holds the row `spec:part1:mapping-merged/CORNER`.

## Process parameters and the response surface

`make statistics` runs the screening, the response surface, the hybrid model, the lookup table,
the Monte Carlo gate, the moments and the solver's hard points at tt_025C_1v80 (set `CORNER` for another), then the independent checks in
Python and the cost table of its stages.

`bin/roleak screening` reads the process Monte Carlo block of the kit's `models_global.spice` and
keeps the parameters that the cells' device models reach, directly or through the kit's
`sw_func_*` and `sw_tox_lv` definitions. A coded 1 moves a parameter by 10% of its reference
quantity, taken as 3 sigma. A point's values are written into the defining lines of a copy of the
kit's parameter files (`build/points/CORNER/`), because a `.param` line beside the model library
does not reach the model cards. The reach test then moves each parameter to -1 and +1 on the
smallest device of each model it reaches and requires the quantity it acts on (`delvto`, `leff`,
`weff`, the model card's `cgso` or `capbd`) to move by the intended amount. Each parameter alone at
-1 and +1 on every cell ranks them by the largest change of ln P, and the six highest are kept. A
kept parameter that leaves every state's power exactly unchanged is inert. The report is
`reports/screening_CORNER.md`.

`bin/roleak rsm` runs the face-centred central composite design over the six kept parameters (45
runs), fits the full second-order model of ln P of every state by least squares with every term of
an inert parameter set to zero, and writes the runs, responses and coefficients to
`build/rsm/CORNER/` for `check/rsm_check.py`, which refits them with SciPy and must agree within
1e-6. It also probes a2111o_1 on a 5 by 5 grid of the two parameters ranked highest, direct runs
against the surface. The report is `reports/rsm_CORNER.md`.

`bin/roleak hybrid` runs each active parameter alone at a coded ±0.25, ±0.5, ±0.75 and ±1 and fits
ln P on each side of nominal with a quadratic whose intercept is the centre run. The hybrid model of
a state adds these piece-wise terms to the centre run and takes the 15 cross terms from the response
surface. An inert parameter has no term and no axial run. The model is then held against 24 points
drawn uniformly in the coded cube with the run's seed, and against the fixed points of earlier draws
in `tests/cases/unseen_points.tcl`, each run directly in ngspice. At every point its error must be
at most 5% of the direct power or 0.5 pW, whichever is larger (both from `config/limits.tcl`). The
seed is `seed` in `config/cells.tcl`, and `ROLEAK_SEED` draws again with another. A draw with a new
seed is a score, not a gate, but a state that it finds missing misses the bound: run
`tclsh tests/cases/draw_unseen_points.tcl SEED ...` after `make screening` with every seed that
should join the gate, which writes each seed's 24 points as the stage draws them, and commit the
file. It holds the draws of seeds 2312 and 90017 now. A fixed draw of the run's own seed is left
out, since the seeded draw repeats it. A state that misses at any point of any draw must stand on
`signoff/pending` as `spec:part3:hybrid:CELL/STATE/CORNER` with its worst error and the draw and
point where it lies, and it is left out of everything that the model feeds. The stage fails when a
state that misses is not listed or a listed state passes. The report gives each cell's worst error
and misses per draw, each miss with its draw and point, and the terms of mux4_2's worst state at
its worst point beside the response surface's, so you can see which part of the model falls short.
The runs, terms, correlations, predictions, the draws and every point's verdict go to
`build/hybrid/CORNER/` for `check/hybrid_check.py`, which refits the piece-wise terms and the
surface, holds the fixed draws to `tests/cases/unseen_points.tcl`, and must agree within
1e-6 and reach the same verdicts. The report is `reports/hybrid_CORNER.md`.

`bin/roleak table` tabulates ln P of every state on a 5 by 5 grid of the two parameters that the
screening ranked highest, at coded -1, -0.5, 0, 0.5 and 1 (`lut_levels` in `config/limits.tcl`) with
the other kept parameters at nominal. The nine points on the two axes are the hybrid stage's axial
runs and centre, so the cache answers them, and the other 16 are sessions of their own. Between grid
points the table is interpolated bilinearly in ln P, and a point beyond the table is extrapolated
from the last interval on that side and counted. The table goes to `build/annex/CORNER/table.csv`,
with a copy in `reports/table_CORNER.csv`: one row per state and level of the first parameter, and
a column per level of the second. Its ln P values are written with ten significant digits, and the
stage interpolates them as written.

The stage then holds the table and the hybrid model against direct ngspice runs at 16 points drawn
uniformly over the table, none on a grid line, from the seed `table_seed` in `config/cells.tcl`
(`ROLEAK_TABLE_SEED` draws again). It also repeats the study of section 4 of "Process
Variation-Aware Estimation of Static Leakage Power in Nano CMOS": with the second parameter at -5%,
nominal and +5%, 1000 draws of the first from a Gaussian of sigma 1/3 give the nominal, mean,
median, sigma, best and worst power from the table and from the model. Both are studies and gate
nothing. The points, draws and summaries go to `build/table/CORNER/` for `check/table_check.py`,
which interpolates the table again with SciPy and rebuilds each state's hybrid model from the
response-surface and hybrid exports as `check/hybrid_check.py` does. It places x1 and x2 on the two
active parameters ranked highest, with the others at nominal. The table's and the model's powers
at the points and figures over the draws must agree with the check's within 1e-6. The report is
`reports/table_CORNER.md`.

`bin/roleak montecarlo` draws 200 points with every kept parameter a Gaussian of sigma 1/3 in
coded units, from the seed `mc_seed` in `config/cells.tcl` (`ROLEAK_MC_SEED` draws again with a
seed from 1 to 2147483646, best not a multiple of 7, because Tcl's generator relates such
streams), and runs
every cell at each point directly in ngspice. The hybrid model of every state that passed the
unseen-point gate is evaluated at the same points, and its mean must lie within 5% and its sigma
within 15% of the direct runs' (both from `config/limits.tcl`). A state that misses must stand on
`signoff/pending` as `spec:part4:monte-carlo:CELL/STATE/CORNER` with both errors, and it is left
out of the annex. The stage fails when a miss is not listed or a listed state passes. Beside the
paired figures the report gives the quadrature moments of each state and the direct sample sigma
with its bootstrap spread (1000 resamples, fixed seed), and the sigma error of the model without its
cross term of largest magnitude. The samples and verdicts go to `build/montecarlo/CORNER/` for
`check/montecarlo_check.py`, which refits every state's model, predicts it at each point and must
agree within 1e-6 on the powers and the paired figures. It also reaches the gate's verdicts again
and holds them to the pending list and to the states that the annex leaves out. The report is
`reports/montecarlo_CORNER.md`.

`bin/roleak moments` integrates the mean and sigma of P for every state that passed both gates, with each
active parameter a Gaussian of sigma 1/3 in coded units. Each axis is split at 0, where the hybrid
model has a kink, and each half is integrated with a Gauss rule for the half-normal weight, worked
out in Tcl from the Stieltjes recurrence. The node count a half is raised until n and n + 1 agree to
1e-8 in mean and sigma, and the n + 1 result is kept. The stage first holds the quadrature against
the lognormal closed form of ln P = a x for two slopes and stops if either misses by more than
1e-6. It also holds the state with the largest sigma/mean against the mean of 100,000 samples of
its model, within four standard errors. The annex, `build/annex/CORNER/annex.csv` with a copy in
`reports/annex_CORNER.csv`, has one row per state with the nominal power, mean, sigma, sigma/mean,
the node count and a first-order transmission-of-moments estimate beside them, and names the
states left out in its first lines. `check/moments_check.py` integrates every state again with
its own Gauss-Legendre rule on each half-axis and must agree within 1e-6. The report is
`reports/moments_CORNER.md`, and `tclsh bench/moments.tcl` times the quadrature of the default
cells' states.

`bin/roleak hard-points` solves every cell at the points of `tests/cases/hard_points.txt`, which
`tclsh tests/cases/hard_points.tcl` writes after `make screening`: the unseen point of seed 14 at
which nor4b_4 once found no operating point, the two Monte Carlo samples at which mux4_2 needs
vntol 100 uV, and the 16 corners of the cube at a coded ±1.2 on the active parameters. The report, `reports/hard_points_CORNER.md`, names the setting that answered
each cell point. A cell point that no setting answers must stand on `signoff/pending` as
`spec:solver:CELL/POINT/CORNER`, and the stage fails when one is not listed or a listed one is
answered.

## Benchmark

`bash bench/cost.sh` runs `make` from an empty cache in `build/bench/cost` (and `make library-qa`
as well with `QA=1`) and prints the cost table of every stage with the wall time.
`bash bench/capacitance.sh` runs the capacitance stage from an empty cache in
`build/bench/capacitance` and prints its wall time, its ngspice session count and the largest
session's peak memory. No test is timed.
