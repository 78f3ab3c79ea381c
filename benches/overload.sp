* whole macro driven to 1.5 FS for 20 us and released for 78 us
.include ../cells/boostmod.spice
.include harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs=0 trim_sign=0 trim_magnitude=0 overload_fs=1.5
vsupply supply 0 {vdd}
vtest test 0 0

* OVERLOAD
* A bench-only current pair into the input pins' 1 kOhm source resistors adds overload_fs of full scale for
* 20 us, from the fifth clock on.
iovp 0 inp pwl(0 0 2u 0 2.01u {0.25*overload_fs/1k} 22u {0.25*overload_fs/1k} 22.01u 0)
iovn inn 0 pwl(0 0 2u 0 2.01u {0.25*overload_fs/1k} 22u {0.25*overload_fs/1k} 22.01u 0)

* START FROM THE NOMINAL COMMON MODE, AS IN MODULATOR_DC
.ic v(xdut.x1p)=0.3 v(xdut.x1n)=0.3 v(xdut.x2p)=0.3 v(xdut.x2n)=0.3 v(xdut.cmc1)=0.5 v(xdut.cmc2)=0.54
+ v(xdut.y1p)=0.6 v(xdut.y1n)=0.6 v(xdut.y2p)=0.6 v(xdut.y2n)=0.6

.options method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
save all
tran 10n 100u 0 10n
let out1 = (v(xdut.y1p) + v(xdut.y1n))/2
let out2 = (v(xdut.y2p) + v(xdut.y2n))/2
let diff1 = v(xdut.y1p) - v(xdut.y1n)
let diff2 = v(xdut.y2p) - v(xdut.y2n)
meas tran diff1_max max diff1 from=2u to=22u
meas tran diff2_max max diff2 from=2u to=22u
meas tran out1_cm_max max out1 from=2u to=100u
meas tran out1_cm_min min out1 from=2u to=100u
meas tran out2_cm_max max out2 from=2u to=100u
meas tran out2_cm_min min out2 from=2u to=100u
* the common-mode trip of the reset must stay off
meas tran rst_max max v(xdut.rst)
meas tran out1_cm avg out1 from=99.5u to=100u
meas tran out2_cm avg out2 from=99.5u to=100u
* y2 leaves the +/-0.5 V differential window for the last time
meas tran y2_last_high when diff2=0.5 cross=last
meas tran y2_last_low when diff2=-0.5 cross=last
let out1_error = abs(out1_cm - 0.6)
let out2_error = abs(out2_cm - 0.6)
let cm_error_mv = 500*(out1_error + out2_error + abs(out1_error - out2_error))
print cm_error_mv
print out1_cm_max out1_cm_min out2_cm_max out2_cm_min diff1_max diff2_max
let y2_settled_us = (y2_last_high + y2_last_low + abs(y2_last_high - y2_last_low))/2*1e6 - 22
print y2_settled_us
write overload.raw
quit
.endc
.end
