* Roleak leakage of @CELL@ at @CORNER@

* models
.include models.spice
.include cell.spice

* parameter point
@POINT@

* options
.option gmin=@GMIN@ reltol=1e-6 itl1=500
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
@STATES@
echo @END@
.endc

.end
