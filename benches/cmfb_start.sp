* common-mode start-up of both integrators from a rail
.include ../cells/boostmod.spice
.include harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs=0 trim_sign=0 trim_magnitude=0 rail=1
vsupply supply 0 {vdd}
vtest test 0 0

* OTA OUTPUTS AT THE RAIL, EVERY OTHER NODE DISCHARGED
* vdd is given too, because with uic the supply otherwise steps under the discharged nodes and its coupling
* lifts the outputs about 0.7 V above the rail.
.ic v(vdd)={vdd} v(xdut.y1p)={rail*vdd} v(xdut.y1n)={rail*vdd} v(xdut.y2p)={rail*vdd} v(xdut.y2n)={rail*vdd}

.options method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
* Every node is saved, because the post reads the stress of each 1.8 V device from the record.
save all
tran 10n 20u 0 10n uic
let out1 = (v(xdut.y1p) + v(xdut.y1n))/2
let out2 = (v(xdut.y2p) + v(xdut.y2n))/2
let in1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmi)
let in2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vcmi)
meas tran out1_cm avg out1 from=19.5u to=20u
meas tran out2_cm avg out2 from=19.5u to=20u
meas tran in1_offset avg in1 from=19.5u to=20u
meas tran in2_offset avg in2 from=19.5u to=20u
let out1_error = abs(out1_cm - 0.6)
let out2_error = abs(out2_cm - 0.6)
let in1_error = abs(in1_offset)
let in2_error = abs(in2_offset)
let cm_error_mv = 500*(out1_error + out2_error + abs(out1_error - out2_error))
let input_cm_error_mv = 500*(in1_error + in2_error + abs(in1_error - in2_error))
print cm_error_mv
print input_cm_error_mv
write cmfb_start.raw
quit
.endc
.end
