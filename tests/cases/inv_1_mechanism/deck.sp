* Roleak leakage of sky130_fd_sc_hd__inv_1 at tt_025C_1v80

* models
.include models.spice
.include cell.spice

* parameter point
* nominal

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
.option gmin=1e-18 abstol=1e-16 reltol=1e-6 vntol=1e-5 itl1=5000
.temp 25

* reference
VREF REF 0 0

* supplies
VVPWR VPWR REF 1.8
VVPB VPB REF 1.8
VVGND VGND REF 0.0
VVNB VNB REF 0.0

* inputs
VIN_A A REF 0.0

* cell
Xcell A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1

* states
.control
set numdgt=12
* Keep Newton, gmin and source stepping but not the transient fallback,
* which returns a point that is not a DC solution. A step count of 1 is
* ngspice's dynamic stepping and 0 leaves the stepping out.
optran 1 1 1 0 0 0
alter VIN_A dc=0.0
alter VREF dc=0
op
echo roleak-ground 0
print v(a) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)
print @m.xcell.x0.msky130_fd_pr__nfet_01v8[id] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igidl] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igisl] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igs] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igd] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igb] @m.xcell.x0.msky130_fd_pr__nfet_01v8[ibd] @m.xcell.x0.msky130_fd_pr__nfet_01v8[ibs] @m.xcell.x0.msky130_fd_pr__nfet_01v8[isub] @m.xcell.x0.msky130_fd_pr__nfet_01v8[vgs] @m.xcell.x0.msky130_fd_pr__nfet_01v8[vds] @m.xcell.x0.msky130_fd_pr__nfet_01v8[vth]
destroy all
alter VREF dc=-1.8
op
echo roleak-power 0
print v(a) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)
print @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vgs] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vth]
destroy all
alter VIN_A dc=1.8
alter VREF dc=0
op
echo roleak-ground 1
print v(a) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)
print @m.xcell.x0.msky130_fd_pr__nfet_01v8[id] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igidl] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igisl] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igs] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igd] @m.xcell.x0.msky130_fd_pr__nfet_01v8[igb] @m.xcell.x0.msky130_fd_pr__nfet_01v8[ibd] @m.xcell.x0.msky130_fd_pr__nfet_01v8[ibs] @m.xcell.x0.msky130_fd_pr__nfet_01v8[isub] @m.xcell.x0.msky130_fd_pr__nfet_01v8[vgs] @m.xcell.x0.msky130_fd_pr__nfet_01v8[vds] @m.xcell.x0.msky130_fd_pr__nfet_01v8[vth]
destroy all
alter VREF dc=-1.8
op
echo roleak-power 1
print v(a) i(vvpwr) i(vvpb) i(vvgnd) i(vvnb) v(y)
print @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igidl] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[igb] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vgs] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[vth]
destroy all
rusage totiter
echo roleak-end
.endc

.end
