* Roleak pin capacitance of @CELL@ at @CORNER@

* models
.include models.spice
.include cell.spice

* parameter point
@POINT@

* options
* ngspice runs the BSIM4 load on 2 OpenMP threads unless told otherwise,
* whatever OMP_NUM_THREADS says, and two such sessions on two cores spin for minutes.
.option num_threads=1
.option gmin=@GMIN@ itl1=500 itl4=100
.temp @TEMPERATURE@

* supplies
@SUPPLIES@

* ramps
@RAMPS@

* cells
@INSTANCES@

* charges
.control
set numdgt=12
* Keep Newton, gmin and source stepping but not the transient fallback,
* which returns a point that is not a DC solution.
optran 1 1 1 0 0 0
save @SAVES@
tran @STEP@ @STOP@ 0 @STEP@
@MEASURES@
echo @END@
.endc

.end
