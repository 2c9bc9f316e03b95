Design review
=============

Each row is a case that fails the design, with its severity, the fix taken or the reason for
none, and the test or run that covers it. Rows 1 to 17 were found by reading the plan and the
specification, and rows from 18 on while building. "Not built yet" means that the part stands on
``signoff/pending`` and nothing covers the case so far.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ngspice's default gmin of 1e-12 S across each junction of the kit netlists makes most of
       the measured leakage. ebufn_8 in state A=0, TE_B=0 gives 58.1 pW at the default and
       22.5 pW at 1e-15.
     - high
     - Every deck sets a gmin far below the leakage (1e-18, see row 17).
     - ``gmin-1e-21`` in ``tests/simulation.test``
   * - 2
     - The kit scales each Vth parameter by a width and length factor, so a parameter set to 10%
       of \|Vth\| moves the devices by 30 to 45%.
     - high
     - ±1 is the value at which ngspice reports ``delvto`` of ±10% of \|Vth\| on the minimum
       device.
     - ``reader-seven`` and ``planted-reach`` in ``tests/statistics.test``, and the reach table of
       the screening report
   * - 3
     - A Gauss-Hermite product rule converges slowly across the hybrid model's kink at 0, and n^6
       evaluations in Tcl exceed the CI budget.
     - high
     - Each axis is split at 0 with a half-normal Gauss rule per side, and inert axes are left
       out.
     - ``half-rule-exact``, ``separable-sides`` and ``bilinear`` in ``tests/moments.test``, the
       moments stage's mean against 100,000 samples of one state, and its time per state in the
       moments report
   * - 4
     - Two inert factors leave 13 zero response-surface coefficients whose rounding noise differs
       between two correct solvers, failing an element-wise 1e-6 comparison.
     - high
     - Coefficient vectors are compared by norm, predictions and moments value by value.
     - ``check/rsm_check.py`` on every fit of ``make statistics`` and ``check/test_rsm_check.py``
       for the fits, ``check/moments_check.py`` value by value on every state's moments
   * - 5
     - The σ of 200 samples of a one-sided, heavy-tailed P has a standard error of 10 to 14%, so a
       perfect model misses 15% on the draw in many states.
     - high
     - The Monte Carlo gate is paired: the hybrid model at the same 200 points against the direct
       runs. The quadrature moments and the sample sigma with its bootstrap spread stand beside
       the paired figures.
     - ``gate-mean-limit`` and ``gate-sigma-limit`` in ``tests/montecarlo.test``, the Monte Carlo
       stage of ``make``, and a draw with seed 8 (code of aea3715, records of f6dc3fe), in which every state
       passed (largest sigma error -3.18%, a2111o_1)
   * - 6
     - A corner whose merged library holds no cell makes the sign-off fail, and a fault that needs
       the sign-off's leakage comparison cannot be caught on a cell that is left out.
     - high
     - Such a corner drops its ``lib`` and is listed as ``roleak:liberty:CORNER/present``. The
       mux4_2 and units faults use the project's own read-back and units commands on the
       candidate files.
     - ``merge-*`` in ``tests/liberty.test`` and the two faults in ``signoff/roleak.toml``. Dropping
       the ``lib`` of a corner with no merged cell has not been run, because tt_025C_1v80 merges
       cells.
   * - 7
     - The hybrid model's cross terms do not depend on the side of nominal, so it may miss the 5%
       unseen-point bound where nfet Vth and ``sw_polycd`` couple.
     - medium
     - A two-parameter probe on a2111o_1 is run with the response surface, and the states that
       miss 5% on its grid are listed with their error.
     - the probe of nfet Vth against ``sw_polycd`` in the response-surface report (12.31% at
       most, 14 of 32 states past 5%), and the unseen-point gate in the hybrid-model report. There
       no state of a2111o_1 misses, and the two states that miss (nor4b_4 and ebufn_8, 10.00% and
       9.00%) do so at a point where nfet Vth, ``sw_activecd`` and ``sw_polycd`` all lie near a
       corner; both are listed.
   * - 8
     - ABC cannot map to the default cells, which have no inverter and no two-input NAND or NOR.
     - medium
     - Companion cells are characterised with the default cells.
     - ``stage-*`` in ``tests/mapping.test``. Neither corner's merged library holds what ABC
       needs yet (``spec:part1:mapping-merged``).
   * - 9
     - The hdll library has no a2111o_1, mux4_2 or fa_1, ships CDL with ``m=`` only, and has
       Liberty for three corners.
     - medium
     - The hdll twins are the cells of the same kinds, with every ``m=`` expanded into repeated
       instances.
     - not built yet (next release)
   * - 10
     - A quadrature whose nodes are too wide by √2 (the two Hermite weight conventions) gives a σ
       46% high for ln P = 0.6x. The Monte Carlo gate never uses the quadrature, and a Python
       check that reads the same nodes agrees with it.
     - high
     - Python integrates each half-axis with its own Gauss-Legendre rule and reads no node from
       Tcl, and a test holds the quadrature's mean and σ of a linear ln P against the closed-form
       lognormal result.
     - ``closed-form-slopes`` and ``closed-form-wide`` in ``tests/moments.test``, the stage's own
       closed-form check, the planted fault ``half_normal_width`` and ``check/moments_check.py``
   * - 11
     - No stage measures delay or slew, so the written cells carry no timing arcs. A sign-off run
       on the merged library passes its arcs check on capacitance and leakage alone and only notes
       the missing arcs.
     - high
     - The library is a leakage and capacitance view and claims no timing. ``spec:timing:arcs``
       stays pending, so no release is cut, until a delay and slew stage is built.
     - ``spec:timing:arcs`` on ``signoff/pending``
   * - 12
     - The kit netlists carry no ``ad``, ``as``, ``pd`` or ``ps``, so every drain and source
       junction is left out, and a three-state output measured with its driver off sees none of
       its drain capacitance. An AC check on the same netlist agrees with the low value.
     - high
     - A netlist stage extracts each cell's layout with magic, pairs its devices with the kit
       netlist's, and writes the kit subckt with ``ad``, ``as``, ``pd`` and ``ps`` on each device.
       Every stage simulates it. ebufn_8's Z with its driver off goes from 11.35 to 14.35 fF (make
       at b856b67).
     - ``pair-*`` and ``write-*`` in ``tests/netlists.test``, ``ac-z-off`` in
       ``tests/simulation.test``, and the kit comparison's figures for both netlists
   * - 13
     - A quadrature stop at 1e-4 between n and n + 1 nodes leaves σ of the closed-form case
       1.9e-5 off, past the 1e-6 agreement with Python.
     - high
     - Stop at 1e-8 and use the n + 1 result. Python integrates to 10σ with at least 24 nodes a
       half.
     - ``nodes-limit`` and ``closed-form-slopes`` in ``tests/moments.test`` and
       ``check/moments_check.py``
   * - 14
     - The inert parameters' cross terms hold rounding noise, so a test for all-zero terms keeps
       both inert axes and the quadrature becomes six-dimensional, 27 to 82 minutes for the
       default states.
     - high
     - A parameter whose screening runs left every state exactly unchanged is inert, and all its
       terms are set to zero in both models.
     - ``screening-active`` in ``tests/statistics.test`` (four active axes) and the Python
       check's own work-out of the inert factors, ``axes-kept`` in ``tests/moments.test``, and the
       axes and time per state in the moments report
   * - 15
     - At default tolerances the channel current of an on device in a stack is solver residue
       (inv_1 at A=0: 1.18 pA against 0.125 pA delivered), and the kit's models give no gate
       current.
     - medium
     - The leakage deck sets ``abstol=1e-16`` rather than 1e-18 (row 18) and a looser ``vntol``
       (rows 21 and 70). Channel current is to be attributed only at off devices, with a 1% sum
       check.
     - ``leakage-options`` in ``tests/deck.test``; the split is not built yet
   * - 16
     - A pending row that named the delay stage's accuracy gates would put an accuracy check on
       the pending list.
     - medium
     - ``spec:timing:arcs`` says only that the stage is not built and that the library claims no
       timing.
     - the pending list
   * - 17
     - gmin 1e-15 still adds 1.8 fA a junction and moved the smallest states by up to 6.5%
       against 1e-18, past a 1e-3 test.
     - medium
     - Every deck sets ``gmin=1e-18``.
     - ``gmin-1e-21`` in ``tests/simulation.test`` reruns the least state of every cell at 1e-21
       and requires 1e-3
   * - 18
     - With ``abstol=1e-18`` the power frame of ebufn_8 (states A&!TE_B and A&TE_B) and nor4b_4
       (two states) never converges, at up to 50,000 iterations. ngspice then falls back to a
       fixed-length transient whose end is taken as the operating point, and for ebufn_8's
       floating output that point is no DC solution (VPB 0.028 pA against 4.77 pA, supply
       currents off by nA).
     - high
     - Every deck switches the transient fallback off (``optran 1 1 1 0 0 0``). Every parser
       refuses an output that shows a failed, aborted or fallback operating point. The leakage
       deck sets ``abstol=1e-16``, the tightest decade at which every state of the six cells
       converged. Between ``abstol`` 1e-17 and 1e-12 no supply power moved by more than 1.7e-5.
       The floating output converges at ``vntol=1e-5`` within the deck's 5000 iterations (row 70).
     - ``parse-solver-*`` in ``tests/measure.test``, ``leakage-options`` in
       ``tests/deck.test``, and every leakage run, which fails on a state that does not converge
   * - 19
     - One capacitance session held every pin and side state of a cell. mux4_2's 192 instances
       ran for more than 12 minutes in 4.4 GB (``bench/capacitance.sh`` at 7f412fa, 1144 s in all),
       which eight workers cannot hold.
     - high
     - One session per pin, saving only the ramp sources' currents, with a line as each ends.
     - ``cap-sessions`` in ``tests/capacitance.test``; ``bench/capacitance.sh`` gives wall time,
       sessions and the largest peak
   * - 20
     - fa_1 state !A&!B&!CIN reached its operating point only through ngspice's transient
       fallback, whose end point leaves the supply currents 118 nA apart (``tests/cases/fa_1_fallback``,
       with its generator).
     - high
     - The fallback is off (row 18) and every state must pass the current sum.
     - ``fa1-fallback`` and ``fa1-converged`` in ``tests/simulation.test``
   * - 21
     - ``vntol=1e-12`` stops mux4_2 (two states) and nor4b_4 converging on the netlist with
       junction geometry; against the default it moved no supply power by more than 2e-5 (leakage
       runs of the six default cells before 6ed1197).
     - medium
     - The leakage deck does not tighten ``vntol``. Since row 70 it sets 10 uV, and every state of
       the ten listed cells agrees with the default of 1 uV within 2.2e-4 (clkinvlp_2).
     - ``leakage-options`` in ``tests/deck.test``, ``vntol-1e-6`` in ``tests/simulation.test``
       (within 1e-3), and every leakage run
   * - 22
     - GNU ``nproc`` lowers its count to ``OMP_NUM_THREADS``, which the flow sets to 1 for every
       ngspice run, so every stage ran on one worker.
     - medium
     - The worker count is asked of ``nproc`` without the OpenMP variables.
     - ``jobs-openmp`` in ``tests/runner.test``
   * - 23
     - One session that failed voided the whole leakage stage, so a library run of 347 cells
       wrote no record at all.
     - high
     - Every stage works cell by cell. A refused cell is named with its reason, the others are
       written, and the stage exits non-zero with the counts.
     - ``middle-fails`` in ``tests/library_qa.test``, ``command-*`` in ``tests/compare.test``
   * - 24
     - The four supplies were bound by fixed name, so the 27 lpflow cells with KAPWR, VPWRIN or
       LOWLVPWR, or without VNB, stopped the stage.
     - high
     - Supplies come from the cell's ``pg_pin`` groups through the header's ``voltage_map``, and
       leakage power sums V times I over all of them. A supply at neither 0 V nor VPWR's voltage
       is refused, since no shipped corner has one.
     - ``supplies-*`` in ``tests/deck.test``, ``unmapped-supply`` and ``kapwr-bound`` in
       ``tests/library_qa.test``
   * - 25
     - conb_1's poly resistor needs ``tc1rsgpu``, a top-level parameter of its model file that the
       run-time model file left out, so ngspice stopped with a formula error.
     - medium
     - A block cut from a shared file takes the file's top-level ``.param`` lines along.
     - ``write-file-parameters`` in ``tests/models.test``, ``tie-one-state`` in
       ``tests/library_qa.test``
   * - 26
     - macro_sparecell is built of other kit cells, whose netlists the deck did not hold.
     - medium
     - The netlist of such a cell is its own block and each child's netlist with geometry. A cell
       with devices of its own beside children is refused.
     - ``hierarchy-netlist`` and ``hierarchy-simulated`` in ``tests/library_qa.test``
   * - 27
     - ngspice writes notes such as "Starting dynamic gmin stepping" to stderr in the middle of a
       printed line, which split the records of eight cells in the library run.
     - high
     - The runner keeps stderr in a file and adds it after stdout.
     - ``run-stderr`` in ``tests/runner.test``
   * - 28
     - magic names an internal net of nor4bb_4 after its layout label (``k``), so no device on it
       paired with the kit's ``a_27_297#``.
     - medium
     - A net named on one side only takes the other side's name when exactly one net there
       touches the same devices in the same way. Ports are never renamed.
     - ``rename-*`` in ``tests/netlists.test``
   * - 29
     - The probe cells' layouts hold metal resistors (``R0 X X``, or to a stub) that the kit
       netlist lacks.
     - low
     - A resistor with both ends on one net, or one end on nothing else, is dropped. Any other
       resistor outside a device subckt is an error.
     - ``probe-resistors`` and ``probe-resistor-between-nets`` in ``tests/netlists.test``
   * - 30
     - The kit netlist of lpflow_lsbuf_lh_isowell_4 ties its pull-down devices to ``a_424_82#``,
       a net that nothing joins to VGND, while the layout joins them to VGND.
     - medium
     - None in the flow. The cell is refused with the nets that differ, and it stands on
       ``signoff/pending``.
     - the library run (``reports/library_qa_tt_025C_1v80.md``)
   * - 31
     - With the leakage deck's settings, a211oi_4 (state A1&A2&B1&C1 with VGND at 0 V) does not
       converge on the netlist with junction geometry, and nand4_2 and o221ai_4 each have one
       state whose currents of about 10 fA do not cancel within 1e-3 at ``abstol=1e-16`` (make
       library-qa at d3e46a4).
     - medium
     - A cell whose session ran but failed a check is solved again with the next setting of the
       ladder, and every solve is held to every check. The record and the library summary name
       the setting that passed. Since row 70 the three cells pass with the first setting, and
       nand3_4 and o2111ai_4 pass at ``abstol=1e-18``.
     - ``first-solve-wide`` and ``second-solve`` in ``tests/library_qa.test``, and the library run
   * - 32
     - conb_1 is two poly resistors, so every supply current is exactly 0 and the current-sum
       check passed on nothing (make library-qa at 7b9964f). Its -100% error against the shipped
       3.24 pW was counted as a kit error.
     - medium
     - A state in which no supply draws any current is refused, after its outputs are checked,
       with the reason that the netlist gives it no leakage path.
     - ``sum-no-current`` in ``tests/measure.test``, ``tie-one-state`` in ``tests/library_qa.test``
   * - 33
     - A cell with no pin to measure (conb_1, macro_sparecell) stopped the capacitance stage with
       a Tcl lookup error, so ``make library-qa CAPACITANCE=1`` would write no summary.
     - medium
     - Such a cell gets a capacitance record without pins.
     - ``tie-no-pin`` in ``tests/library_qa.test``
   * - 34
     - A compare run that refused a cell still rewrote the kit comparison reports without it and
       without saying so.
     - medium
     - Both reports name each refused cell and its reason, and the stage still exits non-zero.
     - ``command-3a`` in ``tests/compare.test``
   * - 35
     - A cell refused on one netlist kept the other netlist's leakage record, which later stages
       could read as current.
     - low
     - A cell refused by a measuring stage loses its records on both netlists. Records of earlier
       runs of later stages are not checked against the current netlist.
     - ``middle-fails`` in ``tests/library_qa.test`` (the refused cell has neither record)
   * - 36
     - The comparison's VPWR and VPB columns leave out a KAPWR part (lpflow_clkbufkapwr_1 draws
       0.128 pW from KAPWR in a leakage run at 6757521), while the note said the two columns were the
       whole figure.
     - low
     - The note says that any other supply's part is in the measured figure only.
     - the kit comparison report
   * - 37
     - ``make library-qa CELLS=...`` overwrote the committed whole-corner summary with one that
       still claimed to cover every cell.
     - low
     - A run of named cells writes its summary under ``build/reports`` and says which cells it
       took.
     - ``qa-run`` in ``tests/library_qa.test``
   * - 38
     - macro_sparecell was reported as 22 devices paired (netlist stage at 6757521), counting each
       child kind once, and the wiring between its children is never checked against its own
       layout.
     - low
     - Devices are counted per instance (42), and the stage line says that they were paired in
       the children's layouts. The wiring is the kit's and stays unchecked.
     - ``hierarchy-netlist`` in ``tests/library_qa.test``
   * - 39
     - ngspice sets its OpenMP thread count to 2 for the BSIM4 load unless the deck says
       otherwise, whatever ``OMP_NUM_THREADS`` holds, so every session ran two threads. Two
       sessions on two cores spun in the OpenMP barrier for more than 20 minutes on decks that
       take 3 s alone (nand4_2 and a211oi_4 in ``tests/library_qa.test`` at 7ec8a04).
     - high
     - Every deck sets ``.option num_threads=1``.
     - ``one-thread`` in ``tests/deck.test``, and ``tests/library_qa.test`` on two cores
   * - 40
     - OpenSTA 3.1's subckt reader takes the last word of every X line in a copied subckt for the
       name of a subckt to find, which for a kit device line is ``l=150000u``, and then stops
       with error 1605. ``write_path_spice`` could not run on the kit netlists.
     - medium
     - The path stage gives sta a subckt file that keeps each cell's port line on one line and
       includes the devices from a body file. sta copies the include line, and ngspice reads it.
     - ``stage-kit`` in ``tests/paths.test``
   * - 41
     - ``write_path_spice`` joins the stages with 1e-4 ohm resistors, and ngspice stops the written
       transient at its first step with the timestep too small (path through the ten listed
       cells at tt_025C_1v80, also on the kit netlists without junction geometry).
     - low
     - The check does not run the transient. It solves the operating point of a copy and requires
       every stage output within 10% of the rail that the functions give.
     - ``settled-band`` and ``stage-kit`` in ``tests/paths.test``
   * - 42
     - Yosys's default ABC script for ``-liberty`` ends in ``&nf``, which stops without output
       (ABC status B) on a library of only an inverter, a NAND2 and a NOR2, also with the
       shipped cells of those names. Given one file per cell, Yosys cannot merge them for ABC,
       and ABC refuses each file alone as a library of one cell class.
     - medium
     - The mapping uses ABC's ``map`` command, and maps to one library of the candidate cell
       groups while the merged library lacks what ABC needs (see row 46).
     - ``stage-kit`` in ``tests/mapping.test``
   * - 43
     - A fallback to the candidate library could pass silently while the merged library stays
       unmapped.
     - medium
     - The mapping stage fails unless ``signoff/pending`` holds the row
       ``spec:part1:mapping-merged/CORNER``.
     - ``pending-missing`` in ``tests/mapping.test``
   * - 44
     - The layout's diffusion areas cut clkinvlp_2's junction currents, so its kit median moves
       from 9.55% on the kit netlist to 54.01% on the layout netlist (the tt_025C_1v80 kit
       comparison in ``reports/``). In state A=0, in a one-state ngspice deck that holds both
       netlists, the upper off nfet's drain and source junctions carry 7.1 and 10.0 fA on the
       kit netlist and 0.16 and 0.60 fA on the layout netlist, and the state's figure lies 74%
       under the shipped one. The companion inverter that passed at planning does not pass.
     - medium
     - None in the flow, which simulates the netlist that sign-off simulates. The cell is left
       out of the merged library and listed with its median, and the mapping falls back as in
       row 42.
     - ``signoff/pending`` and the kit comparison report
   * - 45
     - A planted fault in the proof test renamed a NAND2 to a cell that does not exist, so Yosys
       stopped before the SAT pass and the test passed with the proof's ``-verify`` taken out
       (independent review of 83ec077 and 5f66b25).
     - medium
     - The test renames exactly one cell name and requires the SAT pass to report a model.
     - ``proof-planted`` in ``tests/mapping.test``
   * - 46
     - The mapping took an inverter and one NAND2 or NOR2 as enough for ABC, but ABC refuses a
       library of fewer than three gate functions. A merged library of inv_1 and nand2_1, which
       tt_100C_1v80 would hold as soon as inv_1 passed there, failed the stage instead of falling
       back (same review).
     - medium
     - A library also needs three distinct functions, counted from the truth tables of cells with
       one output that is not three-state. The merged-library branch now has its own test.
     - ``lacks-two``, ``stage-merged`` and ``stage-two-functions`` in ``tests/mapping.test``
   * - 47
     - The written path ran at ngspice's default 27 C at both corners, so the tt_100C_1v80 path
       check repeated the tt_025C_1v80 one (same review).
     - low
     - The path's model file sets the corner's temperature, and the check fails when ngspice
       reports another.
     - ``stage-kit`` and ``simulate-temperature`` in ``tests/paths.test``
   * - 48
     - A report named two revisions, because the histogram captions asked git again after the CSV
       was rewritten and the tree counted as changed (same review).
     - low
     - The revision is taken once a run, and rewritten files under ``reports/`` do not count as
       changes.
     - ``command-histograms`` in ``tests/compare.test``, ``revision-reports`` in ``tests/report.test``
   * - 49
     - The pending rows cited reports that the commit did not hold (same review).
     - low
     - The regenerated reports are committed with the rows, and a test requires every cited report
       to exist and to hold each left-out cell with the two medians that its row gives.
     - ``cited-reports`` and ``cited-medians`` in ``tests/skeleton.test``
   * - 50
     - The corner files give each Vth parameter a base of its own, so ``delvto`` is not zero at
       nominal. A step worked out from ``delvto`` over the parameter at one probe value put
       pfet_01v8_hvt's coded 1 at 13% of \|Vth\| instead of 10% (reach test at 64955ea).
     - high
     - The delvto ratio is the change of ``delvto`` from nominal over the change of the parameter
       (4.147 for nfet_01v8 and 4.513 for pfet_01v8_hvt at w = 0.42, l = 0.15).
     - ``reader-seven`` and ``planted-reach`` in ``tests/statistics.test``
   * - 51
     - The instance's ``cgso`` adds the fringe capacitance ``cf``, which the oxide parameter does
       not scale, so the overlap capacitance seemed to move by 15% too little on pfet_01v8_hvt.
     - medium
     - The reach test reads ``cgso`` from the device's model card with ``showmod``.
     - ``reader-seven`` in ``tests/statistics.test``
   * - 52
     - fa_1 with the nfet Vth at a coded 1 finds no operating point in state !A&!B&!CIN at any of
       the three leakage solves, and a session that failed its check was run again on every
       later run, 46 sessions of the response surface each time.
     - medium
     - A fourth solve eases reltol to 1e-5 and is held to every check. A session that reaches its
       end marker but fails its check is kept in the cache as a failure.
     - ``run-failed-stored`` and ``run-failed-unmarked`` in ``tests/runner.test``, and the
       screening and response-surface runs
   * - 53
     - The two inert factors double 20 of the 45 design runs, which would cost sessions that give
       the very same numbers.
     - low
     - An inert factor stays at its nominal value in the deck, so runs that differ only in inert
       factors share one session (25 distinct points of 45 runs). Its terms are exactly zero in
       both fits.
     - ``points-shared`` and ``fit-inert`` in ``tests/statistics.test``, and the Python check
   * - 54
     - The reach test took the intended Leff and Weff shift from the plan's own step, so a step
       1.5 times too large for ``sw_polycd`` or ``sw_activecd`` passed every row (independent
       review of bf4cc59).
     - medium
     - Every intended change follows from the reference quantity and the span alone.
     - ``planted-reach`` in ``tests/statistics.test``
   * - 55
     - The probe took the two parameters ranked highest, and with the companion cells
       ``sw_activecd`` ranks second, so the planned pair of nfet Vth and ``sw_polycd`` (12.31% at
       most) went unreported, and no state past 5% was listed (same review).
     - medium
     - The planned pair is always probed, the two ranked highest as well when they differ, and
       every state past 5% is listed with its error.
     - ``pairs`` in ``tests/statistics.test`` and the response-surface report
   * - 56
     - The Python check took the inert flags from the export, so a parameter wrongly flagged inert
       left the model with every check passing (same review).
     - medium
     - The export holds every state's screening powers and the runs as simulated, and the Python
       check works out for itself which factors are inert.
     - the inert tests in ``check/test_rsm_check.py``
   * - 57
     - The Python check held its own copy of the 1e-6 limit (same review).
     - low
     - It reads ``check_relative`` from the locked ``config/limits.tcl``.
     - the limits tests in ``check/test_rsm_check.py``
   * - 58
     - The response-surface report said 250 sessions ran on a warm cache that ran none, and the
       parameter files' cache went stale when the build folder changed within one process (same
       review).
     - low
     - The report gives the sessions started beside those needed, and the point files are keyed
       by the model file's path, size and time.
     - ``files-two-builds`` in ``tests/statistics.test``
   * - 59
     - A result edited in the cache after ngspice wrote it was read as a measurement when its
       values still parsed (a tripled current went through), and was run again in silence when
       they did not.
     - medium
     - Each stored output has a CRC-32 of its bytes beside it, and a run that finds one changed
       fails and names every such folder. A result that ngspice wrote as it stands but that a
       changed check now refuses is run again.
     - ``run-cut``, ``run-changed`` and ``run-failed-unmarked`` in ``tests/runner.test``,
       ``cache-garbled`` and ``cache-edited`` in ``tests/hybrid.test``
   * - 60
     - A parameter point whose ngspice exited with an error was dropped from the point records
       without a message, so a stage failed later on a missing key. Seen on a review draw with
       seed 14, where nor4b_4 finds no operating point at one unseen point with any solve.
     - medium
     - The point stage fails and names every cell point that no solve answered, a crashed session
       among them.
     - ``points-crashed`` in ``tests/hybrid.test``
   * - 61
     - A state whose model misses by under-predicting could not be listed, because the test that
       holds each pending row to its report read no minus sign. The rows also gave the error as
       the distance past the bound.
     - medium
     - The test reads a signed error, and the rows and the stage give the error beside the bound
       at that point.
     - ``cited-hybrid`` in ``tests/skeleton.test``
   * - 62
     - The report's surface error for a state that misses was taken at the surface's own worst
       point, not at the point where the hybrid model misses.
     - low
     - The surface error is taken at the same point.
     - the hybrid-model report
   * - 63
     - No test held the piece-wise intercept at the centre run, because the hand cases were exact
       quadratics through it, and the gate tests picked the same worst point by share and by
       relative error and never sat exactly on the bound.
     - low
     - A cubic side with its fixed-intercept answer worked by hand, a worst pick that differs by
       share and by relative error in both orders, and errors exactly at the bound.
     - ``piecewise-cubic``, ``judge-worst`` and ``judge-exact`` in ``tests/hybrid.test``, and the
       cubic case in ``check/test_hybrid_check.py``
   * - 64
     - A draw was compared with the fitted points on all six coordinates, though an inert factor
       is left at nominal in every fitted run, and the Python check took the pending list's
       verdicts from the Tcl export.
     - low
     - Only the active coordinates are compared, and the Python check reads the pending list and
       the draw rule for itself.
     - ``draw-inert`` in ``tests/hybrid.test`` and ``check/test_hybrid_check.py``
   * - 65
     - The stage's closed-form check at 1e-6 and its second method (the pick of the widest state
       and the four-standard-error bound) had no test, so a limit of 0.4, a bound of 1e9 or the
       narrowest state picked all passed every test.
     - medium
     - Both comparisons and the pick are procs of their own, tested just inside and just past
       each limit and in both orders.
     - ``agrees-limit``, ``sample-spread`` and ``widest-order`` in ``tests/moments.test``
   * - 66
     - A stored output with its checksum, copied into another session's cache folder, was read as
       that session's result.
     - low
     - The checksum file holds the cache key beside the CRC-32, and a key that is not the
       folder's is refused like a changed output.
     - ``run-moved`` in ``tests/runner.test``
   * - 67
     - The Tcl reader of the pending list passed over a hybrid row whose key it could not read,
       where the Python reader refused it.
     - low
     - Both readers refuse such a row and a row listed twice, naming the line, and both count a
       row without a reason.
     - ``listed-garbled`` and ``listed-bare`` in ``tests/hybrid.test`` and the pending tests in
       ``check/test_hybrid_check.py``
   * - 68
     - The Python check of the annex refused a state without an active axis (sigma 0, no nodes)
       and did not read the annex's own list of states left out.
     - low
     - Such a state must have no nodes and sigma 0, and the left-out lines are held to the
       states that the pending list leaves out.
     - ``test_no_axis``, ``test_node_count_axes`` and the left-out tests in
       ``check/test_moments_check.py``
   * - 69
     - Nothing fails when the quadrature of a state takes more than the 2 s that the budget gives
       it.
     - low
     - Not fixed, because a limit in seconds would make CI depend on the machine. The stage and
       ``bench/moments.tcl`` print the time of every state, 0.53 s at most so far.
     - the moments report and the benchmark

   * - 70
     - At ngspice's default ``vntol`` of 1 uV the direct Newton crawls on the internal nodes of
       the widest cells. In a profile of the decks of ``make`` at e9e40f7, one state of nor4b_4
       took 63,223 iterations (2.7 s of its 3.3 s), and a
       setting that failed ran about 157,000 iterations an op at ``itl1=50000`` (a211oi_4, 7 to
       17 s). Further solves took 803 of the 2,604 session seconds of ``make`` at e9e40f7.
     - medium
     - The leakage deck sets ``vntol=1e-5`` and ``itl1=5000`` with dynamic gmin and source
       stepping, so a failing op gives up after about 22,000 iterations. Every state of the ten
       listed cells agrees with the default ``vntol`` within 2.2e-4 of its power (``make test`` at
       f6dc3fe). Across the 346 cells of the library decks of ``make library-qa`` at e9e40f7,
       rerun with the new settings, single currents of at most 8e-17 A moved by up to 1.8e-3 of
       themselves.
     - ``leakage-options`` in ``tests/deck.test``, ``vntol-1e-6`` in ``tests/simulation.test``,
       ``solver-gives-up`` in ``tests/statistics.test`` and the cost tables of ``bench/cost.sh``
   * - 71
     - In batch mode ngspice exits with status 1 when the last op of a deck fails and no plot is
       left, so the runner took such a session for a crash and never tried the next setting
       (ebufn_8 at screening point ``screen_5_plus``).
     - medium
     - An exit status of 1 is a finished session when the output holds the end marker and no
       error but the failed op and the missing plot. Any other error stays a crash.
     - ``run-last-op-failed`` and ``run-last-op-error`` in ``tests/runner.test``,
       ``points-crashed`` in ``tests/hybrid.test``
   * - 72
     - A capacitance session held every side state of a pin. ngspice expands a deck of 32 copies
       of mux4_2 in 9.6 s against 0.3 s for 4, so a pin took about 30 s (profile of the decks of
       ``make`` at e9e40f7).
     - medium
     - A pin's side states run four copies to a session, and the record takes the samples of all
       of a pin's sessions. The pin capacitances of ``make`` at f6dc3fe moved by at most 1.5e-4 of
       themselves against those of bee0a3d.
     - ``capacitance-part``, ``capacitance-part-past`` and ``capacitance-sessions-*`` in
       ``tests/deck.test``, and the kit comparison of ``make``
   * - 73
     - Nothing recorded what the further solves of the ladder cost, so its order (abstol 1e-18
       first, which rescued 4 of 36 sessions in 558 session seconds of ``make`` at e9e40f7, where
       reltol 1e-5 rescued 24 of 24 in 8.6 s) went unexamined.
     - medium
     - The runner keeps every session's CPU seconds from GNU time, each stage books them to its
       settings, and ``make``, ``make statistics`` and ``make library-qa`` end with the cost
       table. The ladder is ordered by cell points rescued per CPU second, and gmin 1e-21, which
       rescued none, is dropped.
     - ``tests/cost.test`` and the cost tables of ``bench/cost.sh``
   * - 74
     - A missing GNU time, or a timing file without seconds, would book a session at 0 s.
     - low
     - The runner fails at its first session when GNU time is missing, and fails after its
       sessions end when one left no seconds, naming each. Such a result is not cached.
     - ``cpu-missing`` and ``cpu-garbled`` in ``tests/cost.test``
   * - 75
     - The unseen point 13 of seed 14 had no answer for nor4b_4 with any setting, and nothing held
       the ladder at the edge of the cube.
     - medium
     - The hard-points stage solves every cell at that point and at the 16 corners of the cube at
       a coded ±1.2 on the active parameters, and an unanswered cell point must stand on the
       pending list. With the bounded deck, seed 14's point passes with the first setting.
     - ``tests/hard_points.test``, ``solver-rescue`` in ``tests/statistics.test`` and
       ``reports/hard_points_tt_025C_1v80.md``
   * - 76
     - A cost file outlived its run. A stage that failed before its first session kept the file
       of an earlier run, one that failed half-way wrote a part without a mark, and ``make
       CORNER=...`` added the other corner's old files to its table.
     - high
     - A stage removes its file when it starts, and the title line names the revision, the cell
       count and whether the stage ended cleanly. The table prints every run it reads, and
       ``make`` passes its corner.
     - ``finish-empty``, ``finish-failed`` and ``cost-corner-only`` in ``tests/cost.test``
   * - 77
     - Nothing failed when further solves took more than the 5% of a run's ngspice CPU seconds
       that the design allows.
     - high
     - ``bin/roleak cost`` fails past ``further_solves_pct`` in ``config/cells.tcl``, on the
       seconds run now, or on those of the cached sessions when nothing ran, so ``make``,
       ``make statistics`` and ``make library-qa`` fail with it.
     - ``gate-at-limit``, ``gate-past-limit`` and ``gate-nothing`` in ``tests/cost.test``
   * - 78
     - The library summary named a second solve by its gmin and abstol alone, so a cell answered
       at reltol 1e-5 read as the first setting.
     - medium
     - The summary gives every option that the answering setting changes.
     - the library run (``reports/library_qa_tt_025C_1v80.md``)
   * - 79
     - The hard-points stage let a pending row excuse a crashed session, and took a row for a
       cell or point outside the run, a row without a reason and a row given twice.
     - medium
     - A crash is always a problem, and a row must name a cell point of the run, give a reason
       and stand once. A case that leaves out an active factor fails.
     - ``reconcile-crash``, ``reconcile-other-run``, ``listed-no-reason``, ``listed-twice`` and
       ``cases-active`` in ``tests/hard_points.test``
   * - 80
     - A session without CPU seconds stops its whole batch, so one missing timing file hides
       every other session's own result.
     - low
     - Not changed, because a figure that cannot be measured must fail rather than count as
       zero. The runner waits for every worker and names each session without seconds.
     - ``cpu-missing`` and ``cpu-garbled`` in ``tests/cost.test``
   * - 81
     - A run of named cells writes the hard-points report over the committed one, and the case
       file holds the factors of the listed cells' screening.
     - low
     - Not changed. ``make statistics`` is run on the listed cells, and a run of other cells
       whose screening keeps other factors fails on the case file rather than solving other
       points.
     - ``cases-factor`` and ``cases-active`` in ``tests/hard_points.test``
   * - 82
     - With ``vntol`` at 10 uV and every other setting of the ladder, mux4_2 finds no operating
       point in one state at Monte Carlo sample ``mc_103`` of seed 7, and again at ``mc_141`` of
       seed 8, so the stage had no direct run to hold the model to.
     - medium
     - A last setting eases ``vntol`` to 100 uV and is held to every check. At both samples every
       state also converges at 30 uV or 50 uV, within 6.1e-7 of its power at 100 uV
       (``solver-vntol-rescue`` in ``make test`` at fd1fc3a). Both samples are hard points.
     - ``solver-vntol-rescue`` in ``tests/statistics.test`` (within 1e-3 of 30 uV and 50 uV), and
       the hard-points stage
   * - 83
     - Without each state's cross term of largest magnitude the model's sigma lies at most 3.47%
       from the direct runs' (mux4_2, ``make`` at 9b19ee9), far inside the gate's 15%, so the gate
       cannot catch that fault.
     - medium
     - None in the design, which is not changed to make the fault catchable. The fault stands on
       ``signoff/pending`` with the measured figure, and the stage fails when a state's sigma
       without the term lies past 15% while the fault is still listed.
     - ``cross-term-within``, ``cross-term-past`` and ``cross-term-planted`` in
       ``tests/montecarlo.test``, and the cross-term study in
       ``reports/montecarlo_tt_025C_1v80.md``
   * - 84
     - The Monte Carlo gate had no independent check, so a wrong prediction or a stale record
       that dropped a state passed as the annex said.
     - medium
     - The stage exports its samples, direct runs, predictions and verdicts, and
       ``check/montecarlo_check.py`` refits every model, predicts again and recomputes the paired
       figures and verdicts within 1e-6, and holds them to the pending list and the annex.
     - ``check/test_montecarlo_check.py``, and ``make statistics``
   * - 85
     - The Monte Carlo stage read its factors from the screening and its models from the hybrid
       record without comparing them, and the moments stage took any Monte Carlo record of the
       cells.
     - medium
     - The stage fails when the hybrid record was fitted over other factors, and its record keeps
       the CRC-32 of the hybrid record, which the moments stage requires to match.
     - ``stage-carlo-missing`` and ``stage-carlo-stale`` in ``tests/moments.test``
   * - 86
     - A pending row of a Monte Carlo miss could give errors from an earlier run, and a row for a
       cell outside the run failed a run of other cells.
     - low
     - A listed miss must give the measured mean and sigma errors, and rows for other cells are
       left for their own run.
     - ``reconcile-stale-errors`` and ``reconcile-other-cell`` in ``tests/montecarlo.test``
   * - 87
     - Tcl's generator wraps at 2^31 - 1, so such a seed repeats the draw of a small one, and a
       seed k times another gives a related stream.
     - low
     - A seed must lie from 1 to 2147483646. A review draw should take a seed that is not a
       multiple of 7, the default.
     - ``samples-seed-range`` in ``tests/montecarlo.test``
   * - 88
     - The rule engine parsed each cell of a file from its first line to the next cell's and
       dropped the rest, so a garbled line between cells or after the last one passed.
     - high
     - Every file is parsed whole (2 s for the shipped file), so any garbled line fails the stage.
     - ``file-garbled-between`` in ``tests/rules.test``
   * - 89
     - A measured cell whose ``when`` names an output stopped the stage, because the ``when`` was
       evaluated on the measured inputs alone.
     - medium
     - A ``when`` is matched to its states through the function, and a measurement to the one input
       vector that those states share.
     - ``measured-output-when`` in ``tests/rules.test``
   * - 90
     - A statetable of two nodes gave both nodes one value, and a row of the wrong width was
       passed over.
     - medium
     - Each node takes its own column, and a row that does not fit the inputs and nodes fails.
     - ``statetable-two-nodes`` and ``statetable-garbled`` in ``tests/rules.test``
   * - 91
     - The ``related_pg_pin`` edit named the first primary supply of a cell with two, a guess for
       the level shifters.
     - low
     - With more than one primary supply the edit asks for a group for each, naming them all.
     - ``two-supplies`` in ``tests/rules.test``
   * - 92
     - A cell without inputs was never held for two ``when`` strings that both hold.
     - low
     - The state check runs whenever a cell has a usable ``when``.
     - ``no-input-duplicated`` in ``tests/rules.test``
   * - 93
     - Header units were held by their text, so ``1,pF`` differed from ``1.0000000000,pf``, and the
       file's unit stood in the measured column.
     - low
     - Leakage and capacitance units are held by their scale, the others by their text without
       case, and the measured column stays empty.
     - ``units-header`` and ``units-header-scale`` in ``tests/rules.test``
   * - 94
     - A ``when`` that named an output without a function was reported as naming a non-input, and
       the range reason did not say that such groups were left out.
     - low
     - The reason names the output as one without a function, and the range reason says when
       contradicting groups were left out.
     - ``output-without-function`` in ``tests/rules.test``
   * - 95
     - The written findings carried the file in the cell column, and the report's sentence on
       ``related_pg_pin`` did not follow the counts.
     - low
     - Each finding carries its file in a column of its own, and the sentence is made from the
       count of groups and findings.
     - ``make``, in ``reports/rules_tt_025C_1v80.md`` and ``reports/rules_tt_100C_1v80.md``
   * - 96
     - The Python check of the lookup table recomputes only the table's side, so a wrong hybrid
       prediction in the comparison or the study (a swapped axis, a scale of 1.5) passes it.
     - high
     - The check rebuilds each state's hybrid model from the response-surface and hybrid exports
       through the functions of ``check/hybrid_check.py``, with x1 and x2 on the two active
       parameters ranked highest and the others at nominal. The exported prediction at each of the
       16 points and the model's six figures at each study level must agree with it within 1e-6, and
       a table state that the hybrid export lacks fails. On a copy of the CI build of b99cea7, with the
       table stage run again at a75d973, the predictions agreed within 1.1e-14 and the figures within
       7.2e-15.
     - ``test_points_swapped_axes``, ``test_points_scaled``, ``test_study_swapped_axes``,
       ``test_study_scaled``, ``test_point_limit``, ``test_study_limit``,
       ``test_point_worst_in_both_orders``, ``test_hybrid_hand_value`` and
       ``test_state_not_in_hybrid`` in ``check/test_table_check.py``, and ``make statistics``
   * - 97
     - ``compare-worst`` could not tell the signed largest from the largest magnitude, nor the
       model's error from the table's.
     - medium
     - A case whose negative error is the larger, with a model 1% above the table.
     - ``compare-worst-negative`` in ``tests/table.test``
   * - 98
     - The table report's figures (worst per cell, the states where the table is closer, the study
       differences and the widest state) have no test, so a reversed sign passes.
     - medium
     - The report takes its figures from ``roleak::table::worst`` and ``roleak::table::differences``,
       which are held against hand values on two cells and five states, given in both orders. A
       missing or garbled figure fails and names its state. No figure was found wrong.
     - ``report-worst``, ``report-worst-order``, ``report-closer-edge``, ``report-worst-garbled``,
       ``report-study``, ``report-study-order``, ``report-study-garbled`` and ``report-written`` in
       ``tests/table.test``
   * - 99
     - The report's "left out" label follows only the unseen-point gate, because the table stage
       runs before the Monte Carlo, and the annex table holds every state.
     - low
     - The report says that the label is the unseen-point gate's, that such a state is not in
       ``annex.csv`` and that the table holds every state.
     - ``reports/table_tt_025C_1v80.md``
   * - 100
     - The study sigma had no Tcl test, and a seed at 2^31 - 1 failed only after the comparison's
       sessions had run, under the Monte Carlo's name.
     - low
     - ``summary-order`` holds the sample sigma, and the table's seed is checked first under its
       own name.
     - ``summary-order`` in ``tests/table.test``
   * - 101
     - ``DEVELOPERS.md`` claimed that a Python skip fails ``make test``, that a seeded draw is never
       a gate, and that no limit is in seconds.
     - low
     - The three sentences now say what holds.
     - reading ``DEVELOPERS.md``
   * - 102
     - The Python tests of the table use a hand case on a table whose corners are equal, have no
       last-interval case inside the table, and no study case just inside the limit.
     - low
     - The hand cases use a table whose four corners all differ, with a point off the grid in both
       axes, points in the last interval of both axes and of each axis, a point beyond the table,
       and every grid entry returned exactly. The study's median is tested just inside and just past
       the limit on both sides.
     - ``InterpolationTest`` and ``StudyTest.test_median`` in ``check/test_table_check.py``
   * - 103
     - ``check_axis`` and ``make`` take NaN and Inf as numbers, and such an entry fails later
       without naming its grid point. The flow cannot give one, since every entry is the log of a
       positive power.
     - low
     - ``check_axis`` and ``make`` refuse a NaN, Inf or overflowing value as not a finite number,
       naming the level or grid point. The Python check refuses them by level, by line and grid
       point in the annex, and by line and column in every other file it reads.
     - ``axis-not-finite`` and ``make-not-finite`` in ``tests/table.test``, and ``LevelsTest``,
       ``AnnexTest.test_not_finite``, ``AnnexTest.test_level_not_finite``,
       ``FilesTest.test_not_finite`` and ``FilesTest.test_model_not_finite`` in
       ``check/test_table_check.py``
   * - 104
     - The attribution sum is a current balance at the cut, so it holds for any on and off call.
       With every printed vth raised to 10, all 14 states of inv_1, nand2_1 and ebufn_8 stayed
       within 2e-7 and inv_1's top device at VPWR became the on pfet.
     - high
     - A device whose gate sits within the rail share of a rail is on or off by that rail, from net
       voltages worked out from the supplies, the inputs and the printed vgs and vds. A device that
       conducts with its gate at its off rail, or a net that two devices put more than 1 mV apart,
       makes the split void. The sum stays as a check of the readings.
     - ``split-gate-rail``, ``split-net-volts`` and ``split-threshold-*`` in ``tests/measure.test``
   * - 105
     - In nand2_1 at A&!B the nfet whose gate is high, pulled towards cut-off by its own source, sat
       at the cut and was named, while widening the nfet with its gate low raised the state 3.3
       times.
     - medium
     - The gate's rail decides, so the upper nfet joins its nets and the lower one is named.
     - ``split-stack-gate-forward`` and ``split-stack-gate-reverse`` in ``tests/measure.test``
   * - 106
     - Parallel fingers were named one by one. ebufn_8 at !A&!TE_B named one of eight output pfets
       (12% of the state) by the fourth digit.
     - medium
     - Devices of one model, gate, body and pair of diffusions are taken together, with their count
       and total W.
     - ``split-top-*`` in ``tests/measure.test``, ``against-fingers`` in ``tests/rules.test``
   * - 107
     - The rule's line joined the dominant mechanism to a device of another model, and gave the
       model's share as a share of the mechanism. The report's column held a device type under the
       name Device.
     - medium
     - The line gives the model's share of the state, and the named device with its own model, share
       and main mechanism. The column is Device type.
     - ``against-line`` in ``tests/rules.test``
   * - 108
     - A body rail that is also a channel rail (the isowell level shifters, nfet bodies on VGND) was
       held to body currents only, so every state would be void.
     - low
     - Each body rail is held to the sum of every device terminal current on it. Not run on those
       cells, which the netlist stage refuses.
     - ``split-body-on-ground`` in ``tests/measure.test``
   * - 109
     - The report gave the top device only at VPWR and VPB, so a KAPWR device was never shown.
     - low
     - The table has a column for each supply that feeds a top device in the cell. No test covers a
       KAPWR record yet.
     - none yet
   * - 110
     - The body limit tests moved the larger rail with VPB, about 10% either side of the limit, and
       no test held a pfet around its threshold.
     - low
     - The larger rail is held fixed and VPB is placed 1.0011e-3 and 0.999e-3 of it away. Two pfet
       cases sit at 1e-4 V either side of their threshold.
     - ``split-body-*`` and ``split-threshold-pfet-*`` in ``tests/measure.test``
   * - 111
     - The hand check took a device list written in the test, so a misread netlist would pass, and
       checked one state.
     - low
     - The list is read from the case's layout netlist, and state !A is checked as well.
     - ``hand-inv-1`` in ``tests/measure.test``
   * - 112
     - The committed kit comparison and rules reports came from uncommitted work or an older commit.
     - low
     - Both are written again by the CI run that each report names in its first lines.
     - ``reports/kit_comparison_tt_025C_1v80.md``, ``reports/rules_tt_025C_1v80.md``
   * - 113
     - The closing paragraph of the rules report was written one word a line.
     - low
     - The paragraph is joined into one line.
     - ``report-factor`` in ``tests/rules.test``
   * - 114
     - Splitting the leakage tests from the capacitance tests dropped the suite's closing
       ``cleanupTests``, so ``tests/measure.test`` printed no totals and ``make test`` failed.
     - high
     - The call is back at the end of the suite.
     - ``tclsh tests/all.tcl measure`` prints its totals
   * - 115
     - The hard-points generator kept the old name of the factor indices, because the structure test
       read only ``tcl/``.
     - medium
     - The generator uses ``roleak::rsm::indices``, and the structure test now holds every package name
       that ``bin/``, ``bench/`` and the generators in ``tests/cases/`` use to a public proc or variable.
     - ``structure-scripts`` in ``tests/structure.test``
   * - 116
     - With one ladder for the stage and the points, a parameter point whose deck could not be written
       became a failed cell point, so ``hard-points`` wrote its report and blamed a crash.
     - medium
     - The points pass ``deck_errors raise`` with the leakage kind, so the deck writer's error stops the
       run as it did before. The leakage stage still refuses such a cell alone.
     - ``ladder-deck-raise`` in ``tests/measure.test``
   * - 117
     - The shared stage saved its records only after the last setting, so a runner failure at a later
       setting left the records of the earlier run on disk.
     - low
     - The ladder hands each setting's answers and failures to the stage before the next setting runs,
       and the stage saves or deletes those records then.
     - ``ladder-settled`` and ``stage-keeps-rung`` in ``tests/measure.test``
   * - 118
     - The structure test did not see a proc defined by a relative name inside ``namespace eval``, a proc
       after a semicolon, or a namespace name computed from a variable.
     - low
     - Each of these now fails the test by name. The kind callbacks and the runner's parser run back at
       run time and are named in ``DEVELOPERS.md`` as the one exception.
     - ``structure-relative``, ``structure-one-line`` and ``structure-computed-space`` in
       ``tests/structure.test``
   * - 119
     - The design's layout lists only the command files and four shared ones, while the package keeps ten
       more shared files and its number formats in ``report.tcl``.
     - low
     - ``DEVELOPERS.md`` lists every shared file and what it holds. The design document is not the
       project's to edit.
     - ``DEVELOPERS.md``
   * - 120
     - The unseen-point gate judged one seeded draw, so a state that missed at another draw of the cube
       passed whatever seed CI used. Seed 90017 found 16 of mux4_2's 64 states 5.0 to 7.25% under the
       direct runs at two points where nfet Vth and ``sw_polycd`` both lie near -1.
     - high
     - The draws of seeds 2312 and 90017 are fixed points in ``tests/cases/unseen_points.tcl``, written
       by their generator with the stage's own draw, and the gate judges every state at every one of
       them beside the seeded draw. The 16 states stand on the pending list and leave the annex and the
       Monte Carlo gate. The report takes mux4_2's worst state apart term by term.
     - ``fixed-*``, ``verdict-draws*`` and ``terms-hand`` in ``tests/hybrid.test``, and the fixed-point
       and per-point verdict tests of ``check/test_hybrid_check.py``
   * - 121
     - Every stage that read a leakage record took ``power`` alone, so a record whose VPWR current was
       edited to 9.99 mA passed ``compare`` unchanged.
     - medium
     - One loader sums V times I again over the record's currents and refuses a record more than 1e-9
       off, or with a current missing, by name. Every reader goes through it.
     - ``readback-*`` in ``tests/measure.test``, ``command-8`` in ``tests/compare.test``,
       ``write-10`` in ``tests/liberty.test``, ``readback-12`` in ``tests/readback.test`` and
       ``file-records`` in ``tests/rules.test``
   * - 122
     - ``make library-qa`` tried reltol 1e-5 second, which rescues no cell over the library, so further
       solves came close to the 5% of its ngspice CPU that the cost check allows.
     - low
     - The library run has a ladder order of its own, ranked by its own cost table, and the order must
       name every setting once with default first.
     - ``ordered-*`` in ``tests/measure.test`` and the cost table of ``make library-qa``
   * - 123
     - No document said that the leakage deck leaves every output open, so ebufn_8's disabled states
       hold for a floating Z only.
     - low
     - The README says so below the Flow table.
     - No test, as it changes the README alone.
