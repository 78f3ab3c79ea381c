.subckt por rst vdd vss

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

* ESTIMATED WIRE LOADS
cw_ramp ramp vss 5f
.ends por
