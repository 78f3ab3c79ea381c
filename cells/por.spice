.subckt por rst y1p y1n y2p y2n refp vdd vss

* RAMP
* A long PMOS charges the timing capacitor, so rst stays high for 2 to 3 us after the supply comes up. Its
* drain junction to the n-well discharges the node into vdd when the supply falls.
xcharge ramp vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; longest bin of the kit
xcap_0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SNAP
* Once the ramp crosses the first threshold, the feedback PMOS pulls it to vdd, which gives a clean edge and no
* standing current.
xn1 sense ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 sense ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnap ramp sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
xn2 sense_bar sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 sense_bar sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 rst sense_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives eight reset switches
xp3 rst sense_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94

* COMMON-MODE TRIP, OTA1
* Outputs that fall from a high common mode carry the summing nodes below ground through Ci, and the next phase 2
* then overstresses the top-plate switches. The reset must therefore act on such a state whenever it occurs, not
* only after a supply step. Each OTA has a pair that compares the lower of its two outputs with refp: the stack
* takes the tail only while both outputs are high, so no differential swing trips it. The 8:1 strength of the
* refp side puts the trip at 0.85 to 0.89 V of output common mode, against at most 0.72 V in an overload.
xw1t tail1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tail, 0.4 to 0.9 uA
xw1r ref1 refp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; eight times the stack
xw1a ok1 y1p stack1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1b stack1 y1n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1d ref1 ref1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1m ok1 ref1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A fast supply step puts the tail device's 70 fF of gate across a node of a few fF, and its channel charge
* then drove the node to 3.2 V in the simulation. 200 fF holds it down.
xct1 tail1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; tail hold

* COMMON-MODE TRIP, OTA2
xw2t tail2 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2r ref2 refp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw2a ok2 y2p stack2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2b stack2 y2n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2d ref2 ref2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2m ok2 ref2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct2 tail2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RESTART
* Either trip discharges the timing capacitor, so rst holds Ci1 and Ci2 while the outputs come down and for a
* whole ramp time after both common modes are back under the trip.
xt1 trip ok1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2 trip ok2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3 trip ok1 nand vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4 nand ok2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdis ramp trip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; outpulls xsnap

* ESTIMATED WIRE LOADS
cw_ramp ramp vss 5f
cw_ok1 ok1 vss 2f
cw_ok2 ok2 vss 2f
cw_trip trip vss 2f
.ends por
