.subckt boost in g vdd vss

* DELAY CHAIN
* Sets the precharge window after the rise of in. It is built the same way in every instance.
xd1n delay1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xd1p delay1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xd2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xd3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xd3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for delay
xd4n late delay3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharp edge, fanout four
xd4p late delay3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.48 as=0.48 pd=3.94 ps=3.94 $ sharp edge, fanout four

* LIFT DELAY
* Gives the clamp and precharge gates time to climb to the pump level before the bottom plate rises.
xd5n delay5 late vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
xd5p delay5 late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xd6n delay6 delay5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
xd6p delay6 delay5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xd7n delay7 delay6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
xd7p delay7 delay6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xd8n lift delay7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow stage
xd8p lift delay7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* PRECHARGE WINDOW
xi1n in_bar in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xi1p in_bar in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xw1n window in_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives high-side inverter
xw2n window late vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives high-side inverter
xw1p window_stack in_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.48 as=0.48 pd=3.94 ps=3.94 $ series pair
xw2p window late window_stack vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.48 as=0.48 pd=3.94 ps=3.94 $ series pair

* PUMP CLOCKS
xa1n clock_a late clock_a_stack vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives pump capacitor
xa2n clock_a_stack in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives pump capacitor
xa1p clock_a late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives pump capacitor
xa2p clock_a in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives pump capacitor
xb1n clock_b clock_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives pump capacitor
xb1p clock_b clock_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast pump_b rise

* DOUBLER
xpa vdd pump_b pump_a vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for low-supply refill
xpb vdd pump_a pump_b vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for low-supply refill
xca pump_a clock_a sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ large against gate loads
xcb pump_b clock_b sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ large against gate loads

* RECHARGE
xrc vdd pump_a top vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills top between phases

* N-WELL RAIL
* pump_max follows the pump_b high level and falls back to vdd when in stays low, so it can bias the
* n-wells of the precharge gate drive in an idle driver as well as a running one.
xma pump_max pump_b vdd pump_max sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ idle hold to vdd
xmb pump_max vdd pump_b pump_max sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes pump high

* CLAMP AND PRECHARGE GATE DRIVE
* The lvt PMOS gates are lifted from pump_b, so they sit above the boosted level during the lift. Between
* phases charge_gate is held at top, and a keeper holds pump_b at vdd, so that a driver left idle for many
* clocks is off and gives a full level on its first active phase.
xtn clamp_gate clock_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load
xtp clamp_gate clock_a pump_b pump_b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp off before lift
xhn charge_gate window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ opens window quickly
xhp charge_gate clock_a pump_b pump_max sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes window before lift
xhq charge_gate clamp_gate top pump_max sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak hold between phases
xkb pump_b clamp_gate vdd pump_b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, holds pump_b at vdd

* CLAMP AND PRECHARGE
* The recharge NMOS has almost no overdrive at ss and 1.14 V, so the lvt clamp sets top to exactly vdd and
* a second lvt PMOS precharges g from vdd in the window. Their n-wells sit on top, the highest node of the cell.
xct top clamp_gate vdd top sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds top at vdd
xcg g charge_gate vdd top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges g in window

* BOTTOM PLATE DRIVE
xl1n lift_bar lift lift_stack vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
xl2n lift_stack in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
xl1p lift_bar lift vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives bottom inverter
xl2p lift_bar in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives bottom inverter
xbn bottom lift_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gentle fall for clamp
xbp bottom lift_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ lift within 0.5 ns
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ Cb, k = 0.453 at tt in the macro
xe1n bottom_bar bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bottom sense delay
xe1p bottom_bar bottom vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bottom sense delay
xe2n bottom_delayed bottom_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bottom sense delay
xe2p bottom_delayed bottom_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bottom sense delay

* OUTPUT GATE LOGIC
* The output PMOS stays on until the bottom plate is down, so g and top come back to vdd together
* before g is grounded.
xo1n pmos_gate late pmos_gate_stack vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series with pair
xo2n pmos_gate_stack in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair
xo3n pmos_gate_stack bottom_delayed vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair
xo1p pmos_gate late vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up
xo2p pmos_gate in pmos_gate_pullup vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.48 as=0.48 pd=3.94 ps=3.94 $ series pair
xo3p pmos_gate_pullup bottom_delayed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.48 as=0.48 pd=3.94 ps=3.94 $ series pair
xo4n pmos_gate_bar pmos_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xo4p pmos_gate_bar pmos_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced edges
xo5n nmos_gate in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast release of g
xo6n nmos_gate pmos_gate_bar vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair
xo5p nmos_gate_pullup in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xo6p nmos_gate pmos_gate_bar nmos_gate_pullup vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair

* OUTPUT STAGE
xop g pmos_gate top top sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follows lift in 1 ns
xon g nmos_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ g below 0.5 V quickly

.ends boost
