* whole macro powered up by a supply ramp from 0 V
.include ../cells/boostmod.spice
.include harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs=0 trim_sign=0 trim_magnitude=0 ramp=10u
vtest test 0 0

* SUPPLY RAMP
* The references, the bias current and the clock are present from the start, as when the macro's supply comes
* up after them.
vsupply supply 0 pwl(0 0 {ramp} {vdd})

.options method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
save all
tran 10n 30u 0 10n uic
let out1 = (v(xdut.y1p) + v(xdut.y1n))/2
let out2 = (v(xdut.y2p) + v(xdut.y2n))/2
let in1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmi)
let in2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vcmi)
meas tran out1_cm avg out1 from=29.5u to=30u
meas tran out2_cm avg out2 from=29.5u to=30u
meas tran in1_offset avg in1 from=29.5u to=30u
meas tran in2_offset avg in2 from=29.5u to=30u
meas tran reset_end when v(xdut.rst)=0.6 fall=last
meas tran out1_cm_max max out1 from=0 to=30u
meas tran out1_cm_min min out1 from=1u to=30u
let out1_error = abs(out1_cm - 0.6)
let out2_error = abs(out2_cm - 0.6)
let in1_error = abs(in1_offset)
let in2_error = abs(in2_offset)
let cm_error_mv = 500*(out1_error + out2_error + abs(out1_error - out2_error))
let input_cm_error_mv = 500*(in1_error + in2_error + abs(in1_error - in2_error))
let reset_end_us = reset_end*1e6
print cm_error_mv
print input_cm_error_mv
print reset_end_us
write power_ramp.raw
quit
.endc
.end
