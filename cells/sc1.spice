.subckt sc1 inp inn refp refn vcmi vcmo vmid y2p y2n x1p x1n y1p y1n g1 g1d g1di g1ds g2 g2d g2dp g2dn cmc rst vss

* SAMPLING CAPACITOR CS1, P SIDE
xcs1p_0 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_1 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_2 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_3 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_4 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_5 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_6 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_7 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_8 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1p_9 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SAMPLING CAPACITOR CS1, N SIDE
xcs1n_0 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_1 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_2 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_3 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_4 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_5 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_6 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_7 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_8 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1n_9 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* INTEGRATING CAPACITOR CI1, 80 UNITS A SIDE
xci1p_0 x1p y1p cap8
xci1p_1 x1p y1p cap8
xci1p_2 x1p y1p cap8
xci1p_3 x1p y1p cap8
xci1p_4 x1p y1p cap8
xci1p_5 x1p y1p cap8
xci1p_6 x1p y1p cap8
xci1p_7 x1p y1p cap8
xci1p_8 x1p y1p cap8
xci1p_9 x1p y1p cap8
xci1n_0 x1n y1n cap8
xci1n_1 x1n y1n cap8
xci1n_2 x1n y1n cap8
xci1n_3 x1n y1n cap8
xci1n_4 x1n y1n cap8
xci1n_5 x1n y1n cap8
xci1n_6 x1n y1n cap8
xci1n_7 x1n y1n cap8
xci1n_8 x1n y1n cap8
xci1n_9 x1n y1n cap8

* INPUT SWITCHES, OPEN IN TEST MODE
xs_inp b1p g1di inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 2 units, ron*cs1 under 10 ns at ss_cold
xs_inn b1n g1di inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TEST-MODE SHORT TO VMID
xs_shp b1p g1ds vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_shn b1n g1ds vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC SWITCHES
xs_dpp b1p g2dp refp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; refp side worst for ron
xs_dpn b1n g2dp refn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_dnp b1p g2dn refn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_dnn b1n g2dn refp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP-PLATE SWITCHES
xs_tcp t1p g1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_tcn t1n g1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_tip t1p g2 x1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_tin t1n g2 x1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-ON RESET OF CI1
* From a start with the outputs at a rail, the falling outputs would carry the OTA inputs below ground through
* Ci1, and the next phase 2 would put more than 2.3 V across xs_tip and xs_tin. Shorting Ci1 until the bias and
* the CMFB are up lets the inputs follow the outputs down to their common mode instead.
xs_rsp x1p rst y1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 16 pF in about 5 ns from the rail
xs_rsn x1n rst y1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The outputs falling from a rail would carry ota1's CMFB node cmc below ground through its sense capacitors
* (-0.37 V at ss_cold), and phase 2 would put 2.05 V across the CMFB switches. Tying cmc to both outputs until
* the reset ends leaves the sense capacitors discharged, and the CMFB devices hold the outputs near their Vgs.
xs_rcp y1p rst cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the CMFB switches
xs_rcn y1n rst cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESONATOR CG, 16 FF A SIDE
* Its top plate dumps into the opposite summing node, so the branch feeds -g*y2 back into integrator 1.
xcgp tgp bgp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xcgn tgn bgn sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xs_gsp bgp g1d y2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; smallest, keeps cg parasitics low
xs_gsn bgn g1d y2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_grp bgp g2d vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_grn bgn g2d vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_gcp tgp g1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_gcn tgn g1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_gip tgp g2 x1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_gin tgn g2 x1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
* MIM bottom plates carry about 5 fF a 10 um unit to substrate, which the kit model leaves out.
cw_b1p b1p vss 60f
cw_b1n b1n vss 60f
cw_t1p t1p vss 15f
cw_t1n t1n vss 15f
cw_y1p y1p vss 420f
cw_y1n y1n vss 420f
cw_x1p x1p vss 25f
cw_x1n x1n vss 25f
cw_bgp bgp vss 2f
cw_bgn bgn vss 2f
cw_tgp tgp vss 1f
cw_tgn tgn vss 1f
.ends sc1

.subckt cap8 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cap8
