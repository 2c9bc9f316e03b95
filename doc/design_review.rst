Design review
=============

Each row is a case that fails the design as first planned, with its severity, the fix taken and the
test or run that covers it. Rows 1 to 9 come from the review of the plan, rows 10 to 12 from a
second reading of the plan and specification. "Not built yet" means that the part is on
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
     - ngspice's default gmin of 1e-12 S across each junction of the kit netlists (no ``ad`` or
       ``as``) makes most of the measured leakage. ebufn_8 in state A=0, TE_B=0 gives 58.1 pW at
       the default and 22.5 pW at 1e-15.
     - high
     - Every deck sets ``.option gmin=1e-15``.
     - FILLED-IN-BELOW
   * - 2
     - The kit scales each Vth parameter by a width and length factor, so a parameter set to 10% of
       \|Vth\| moves the devices by 30 to 45%.
     - high
     - ±1 is the value at which ngspice reports ``delvto`` of ±10% of \|Vth\| on the minimum
       device. Not built yet.
     - not built yet (reach test)
   * - 3
     - A Gauss-Hermite product rule converges slowly across the hybrid model's kink at 0, and n^6
       evaluations in Tcl exceed the CI budget.
     - high
     - Each axis is split at 0 with a half-normal Gauss rule per side, inert axes are left out.
       Not built yet.
     - not built yet (moments against a direct sample mean)
   * - 4
     - Two inert factors leave 13 zero response-surface coefficients whose rounding noise differs
       between two correct solvers, failing an element-wise 1e-6 comparison.
     - high
     - Coefficient vectors are compared by norm, predictions and moments value by value. Not built
       yet.
     - not built yet (Python check)
   * - 5
     - The σ of 200 samples of a one-sided, heavy-tailed P has a standard error of 10 to 14%, so a
       perfect model misses 15% on the draw in many states.
     - high
     - The Monte Carlo gate is paired: the hybrid model at the same 200 points against the direct
       runs. Not built yet.
     - not built yet (Monte Carlo gate)
   * - 6
     - A corner whose merged library holds no cell makes the sign-off fail, and a fault that needs
       the sign-off's leakage comparison cannot be caught on a cell that is left out.
     - high
     - Such a corner drops its ``lib`` and is listed as ``roleak:liberty:CORNER/present``. The
       mux4_2 and units faults use the project's own read-back and units commands on the
       candidate files.
     - FILLED-IN-BELOW
   * - 7
     - The hybrid model's cross terms do not depend on the side of nominal, so it may miss the 5%
       unseen-point bound where nfet Vth and ``sw_polycd`` couple.
     - medium
     - A two-parameter probe on a2111o_1 is run with the response surface. Not built yet.
     - not built yet (probe, unseen-point gate)
   * - 8
     - ABC cannot map to the default cells, which have no inverter and no two-input NAND or NOR.
     - medium
     - Companion cells are characterised with the default cells. Not built yet.
     - not built yet (mapping)
   * - 9
     - The hdll library has no a2111o_1, mux4_2 or fa_1, ships CDL with ``m=`` only, and has
       Liberty for three corners.
     - medium
     - The hdll twins are the cells of the same kinds, with every ``m=`` expanded into repeated
       instances. Not built yet.
     - not built yet (next release)
