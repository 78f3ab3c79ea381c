* clock-boost drivers in the whole macro from power-up
.include ../cells/boostmod.spice
.include harness.spice
xdut vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout boostmod
.param vin_fs=0 trim_sign=0 trim_magnitude=0

* SUPPLY RAMP, THEN TEST MODE FOR THE LAST 4 CLOCKS
vsupply supply 0 pwl(0 0 200n {vdd})
vtest test 0 pwl(0 0 3.85u 0 3.851u {vdd})

.options method=gear klu reltol=2e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
save all
tran 5n 6u 0 5n uic
write boost.raw
quit
.endc
.end
