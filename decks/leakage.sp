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
* A tighter abstol or vntol stops some states of the widest cells converging,
* and the supply currents do not depend on either.
.option gmin=@GMIN@ abstol=@ABSTOL@ reltol=@RELTOL@ itl1=50000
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
* which returns a point that is not a DC solution.
optran 1 1 1 0 0 0
@STATES@
echo @END@
.endc

.end
