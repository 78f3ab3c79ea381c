* whole macro clocked again after a stop long enough for every floating node to settle
.include ../cells/boostmod.spice
.include harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs=0.5 trim_sign=0 trim_magnitude=0
vsupply supply 0 {vdd}
vtest test 0 0

* CLOCK STOPPED LOW
* The run starts from the DC operating point with clk low, and the first edge comes 100 ns later.
.csparam vdd_level={vdd}

.options method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
save all
alter @vclk[pulse] = [ 0 $&vdd_level 100n 1n 1n 249n 500n ]
tran 10n 8.1u 0 10n
let out1 = (v(xdut.y1p) + v(xdut.y1n))/2
let out2 = (v(xdut.y2p) + v(xdut.y2n))/2
meas tran rst_stopped find v(xdut.rst) at=0
meas tran out1_cm_stopped find out1 at=0
meas tran out2_cm_stopped find out2 at=0
meas tran x1p_min min v(xdut.x1p)
meas tran x1n_min min v(xdut.x1n)
meas tran x2p_min min v(xdut.x2p)
meas tran x2n_min min v(xdut.x2n)
meas tran out1_cm avg out1 from=7.6u to=8.1u
meas tran out2_cm avg out2 from=7.6u to=8.1u
write clock_restart.raw
quit
.endc
.end
