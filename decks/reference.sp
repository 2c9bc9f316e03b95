* Roleak device reference at @CORNER@

* models
@MODELS@

* parameter point
@POINT@

* options
.option num_threads=1
.option gmin=1e-18 abstol=1e-16 reltol=1e-6
.temp @TEMPERATURE@

* supplies
VHIGH high 0 @VDD@
VNEAR near 0 @NEAR@
VFAR far 0 @FAR@

* devices
@DEVICES@

* instance parameters
.control
set numdgt=12
op
@PRINTS@
echo @END@
.endc

.end
