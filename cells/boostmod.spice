.subckt boostmod vdd vss inp inn refp refn ibias clk test trim4 trim3 trim2 trim1 trim0 dout

* PHASES
xclock clk test d db p1 p1d p2 p2d p1di p1ds p2dp p2dn lclk vdd vss clockgen

* CLOCK-BOOST DRIVERS
xboost_g1 p1 g1 vdd vss boost
xboost_g1d p1d g1d vdd vss boost
xboost_g1di p1di g1di vdd vss boost
xboost_g1ds p1ds g1ds vdd vss boost
xboost_g2 p2 g2 vdd vss boost
xboost_g2d p2d g2d vdd vss boost
xboost_g2dp p2dp g2dp vdd vss boost
xboost_g2dn p2dn g2dn vdd vss boost

* INTEGRATOR 1
xsc1 inp inn refp refn vcmi vcmo vmid y2p y2n x1p x1n y1p y1n g1 g1d g1di g1ds g2 g2d g2dp g2dn cmc1 rst vss sc1
xota1 x1n x1p y1p y1n cmc1 cmc1 vcmo g1 g2 ib1 trim4 trim3 trim2 trim1 trim0 vdd vss ota1

* INTEGRATOR 2
xsc2 y1p y1n refp refn vcmi vcmo vmid x2p x2n y2p y2n g1 g1d g2 g2d g2dp g2dn cmc2 rst vss sc2
xota2 x2n x2p y2p y2n cmc2 cmc2 vcmo g1 g2 ib2 vdd vss ota2

* QUANTIZER
xcomp y2p y2n lclk d db dout vdd vss comparator

* BIAS AND REFERENCES
xpor rst y1p y1n y2p y2n refp vdd vss por
xbias ibias ib1 ib2 vdd vss bias
xcmref refp refn vcmi vcmo vmid vss cmref

* BOOSTED-NET LOAD BALANCE
* Every boosted net carries the gate charge of 32 unit switches, so one bootstrap capacitor gives k = 0.457 on each.
* The balance is a MIM capacitor with its top plate on the net, sized to the lift charge of the switch gate it
* replaces (1.485 fF a um of width between 1.2 and 1.7 V), less the extracted wiring of the drawn blocks on that net. A MIM ballast follows the cap corner with Cb, where a MOS
* dummy did not, so k moves less across the passive corners.
xballast_g1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 ; 7.5 fF, as 17.16 um of gate less 6.8 fF of ota1, 6.9 fF of ota2 and 4.4 fF of driver wiring
xballast_g1d g1d vss sky130_fd_pr__cap_mim_m3_1 w=4.09 l=4.09 ; 35.9 fF, as 27.16 um of gate less 4.4 fF of drawn driver wiring
xballast_g1di g1di vss sky130_fd_pr__cap_mim_m3_1 w=4.17 l=4.17 ; 37.2 fF, as 28 um of gate less 4.4 fF of drawn driver wiring
xballast_g1ds g1ds vss sky130_fd_pr__cap_mim_m3_1 w=4.17 l=4.17 ; 37.2 fF, as 28 um of gate less 4.4 fF of drawn driver wiring
xballast_g2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.93 l=1.93 ; 8.6 fF, as 17.16 um of gate less 6.2 fF of ota1, 6.4 fF of ota2 and 4.4 fF of driver wiring
xballast_g2d g2d vss sky130_fd_pr__cap_mim_m3_1 w=4.26 l=4.26 ; 38.9 fF, as 29.16 um of gate less 4.4 fF of drawn driver wiring
xballast_g2dp g2dp vss sky130_fd_pr__cap_mim_m3_1 w=3.99 l=3.99 ; 34.2 fF, as 26 um of gate less 4.4 fF of drawn driver wiring
xballast_g2dn g2dn vss sky130_fd_pr__cap_mim_m3_1 w=3.99 l=3.99 ; 34.2 fF, as 26 um of gate less 4.4 fF of drawn driver wiring

* ESTIMATED WIRE LOADS
cw_g1 g1 vss 25f
cw_g1d g1d vss 25f
cw_g1di g1di vss 25f
cw_g1ds g1ds vss 25f
cw_g2 g2 vss 25f
cw_g2d g2d vss 25f
cw_g2dp g2dp vss 25f
cw_g2dn g2dn vss 25f
cw_y1p y1p vss 20f
cw_y1n y1n vss 20f
cw_y2p y2p vss 20f
cw_y2n y2n vss 20f
cw_vcmi vcmi vss 40f
cw_vcmo vcmo vss 40f
cw_vmid vmid vss 40f
cw_rst rst vss 30f
.ends boostmod
