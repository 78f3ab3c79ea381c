* common-mode start-up of both integrators from a rail, at a supply step and with the supply up
.include ../cells/boostmod.spice
.include harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs=0 trim_sign=0 trim_magnitude=0 rail=1 ramp_start=0
vsupply supply 0 {vdd}
vtest test 0 0

* OTA OUTPUTS AT THE RAIL
* At the supply step every other node starts discharged, the reset's timing node too, so the power-on reset
* holds both integrators from the start. vdd is given as well, because with uic the supply otherwise steps under
* the discharged nodes and its coupling lifts the outputs about 0.7 V above the rail.
* With the supply up, the operating point is solved with the outputs and the timing node held, so the reset has
* ended, and every other node starts where the circuit puts it.
.ic v(vdd)={vdd} v(xdut.xpor.ramp)={ramp_start}
+ v(xdut.y1p)={rail*vdd} v(xdut.y1n)={rail*vdd} v(xdut.y2p)={rail*vdd} v(xdut.y2n)={rail*vdd}
.csparam vdd_level={vdd}

.options method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
* Every node is saved, because the post reads the stress of each 1.8 V device from both records.
save all

* START AT A SUPPLY STEP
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
let cm_error_step_mv = 500*(out1_error + out2_error + abs(out1_error - out2_error))
let input_cm_error_step_mv = 500*(in1_error + in2_error + abs(in1_error - in2_error))
write cmfb_start_step.raw

* START WITH THE SUPPLY UP
* +0.5 FS at the input, and the first clock edge 100 ns after the start, so the operating point is solved in
* phase 2 with clk low.
alterparam ramp_start = $&vdd_level
alterparam vin_fs = 0.5
reset
alter @vclk[pulse] = [ 0 $&vdd_level 100n 1n 1n 249n 500n ]
tran 10n 20u 0 10n
let out1 = (v(xdut.y1p) + v(xdut.y1n))/2
let out2 = (v(xdut.y2p) + v(xdut.y2n))/2
let in1 = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmi)
let in2 = (v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vcmi)
meas tran out1_cm avg out1 from=19.5u to=20u
meas tran out2_cm avg out2 from=19.5u to=20u
meas tran in1_offset avg in1 from=19.5u to=20u
meas tran in2_offset avg in2 from=19.5u to=20u
let rst_high = v(xdut.rst) gt 0.6
meas tran reset_up integ rst_high from=0 to=20u
let out1_error = abs(out1_cm - 0.6)
let out2_error = abs(out2_cm - 0.6)
let in1_error = abs(in1_offset)
let in2_error = abs(in2_offset)
let cm_error_up_mv = 500*(out1_error + out2_error + abs(out1_error - out2_error))
let input_cm_error_up_mv = 500*(in1_error + in2_error + abs(in1_error - in2_error))
let reset_up_us = reset_up*1e6
write cmfb_start_up.raw

* WORSE OF THE TWO STARTS
let cm_error_step_mv = tran1.cm_error_step_mv
let input_cm_error_step_mv = tran1.input_cm_error_step_mv
let cm_error_mv = max(cm_error_step_mv, cm_error_up_mv)
let input_cm_error_mv = max(input_cm_error_step_mv, input_cm_error_up_mv)
print cm_error_step_mv
print cm_error_up_mv
print input_cm_error_step_mv
print input_cm_error_up_mv
print reset_up_us
print cm_error_mv
print input_cm_error_mv
quit
.endc
.end
