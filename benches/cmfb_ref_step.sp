* ota1 CMFB reference loop, response of the running macro to a step of the bias current
.include ../cells/boostmod.spice
.include ../cells/boost.spice
.include ../cells/clockgen.spice
.include ../cells/sc1.spice
.include ../cells/sc2.spice
.include ../cells/ota2.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/cmref.spice
.include ../cells/por.spice
.include harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs=0 trim_sign=0 trim_magnitude=0 step_ua=1
vsupply supply 0 {vdd}
vtest test 0 0

* BIAS STEP AT THE IBIAS PIN
* 1 uA more into the pin after 16 clocks changes the current that ota1's CMFB devices must take. The SC CMFB
* moves cmc within a clock, but the output common mode stays off VCMO until the reference amplifier has moved
* vref by as much.
istep 0 ibias pwl(0 0 8u 0 8.01u {step_ua*1u})

* NOMINAL START
.ic v(xdut.x1p)=0.3 v(xdut.x1n)=0.3 v(xdut.x2p)=0.3 v(xdut.x2n)=0.3 v(xdut.cmc1)=0.5 v(xdut.cmc2)=0.54
+ v(xdut.y1p)=0.6 v(xdut.y1n)=0.6 v(xdut.y2p)=0.6 v(xdut.y2n)=0.6 v(xdut.xota1.vref)=0.52

.options method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
save v(clk) v(xdut.y1p) v(xdut.y1n) v(xdut.vcmo) v(xdut.xota1.vref) v(xdut.cmc1)
tran 10n 24u 0 10n
rusage totcputime
write cmfb_ref_step.raw
quit
.endc
.end
