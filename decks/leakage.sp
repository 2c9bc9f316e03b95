* Roleak leakage of @CELL@ at @CORNER@

* models
@MODELS@
.include cell.spice

* parameter point
@POINT@

* options
* ngspice runs the BSIM4 load on 2 OpenMP threads unless told otherwise,
* whatever OMP_NUM_THREADS says, and two such sessions on two cores spin for minutes.
.option num_threads=1
* A tighter abstol stops some states of the widest cells converging. At the
* default vntol of 1 uV, Newton crawls on the internal nodes of the widest cells
* (63,000 iterations in one state of nor4b_4), so the first setting eases vntol
* to 10 uV, which moves a subthreshold current by about 3e-4 of itself. itl1
* bounds the direct Newton (the floating output of ebufn_8 with its driver off
* takes 2,000 iterations at some points), and an op that fails it goes on to
* gmin and source stepping. ngspice raises an itl1 below 100 to 100.
.option gmin=@GMIN@ abstol=@ABSTOL@ reltol=@RELTOL@ vntol=@VNTOL@ itl1=@ITL1@
.temp @TEMPERATURE@

* reference
VREF REF 0 0

* supplies
@SUPPLIES@

* inputs
@INPUTS@

* cell
@INSTANCE@

* states
.control
set numdgt=12
* Keep Newton, gmin and source stepping but not the transient fallback,
* which returns a point that is not a DC solution. A step count of 1 is
* ngspice's dynamic stepping and 0 leaves the stepping out.
optran 1 @GMINSTEPS@ @SRCSTEPS@ 0 0 0
@STATES@
rusage totiter
echo @END@
.endc

.end
