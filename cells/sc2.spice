.subckt sc2 y1p y1n refp refn vcmi vcmo vmid x2p x2n y2p y2n g1 g1d g2 g2d g2dp g2dn cmc rst vss

* INPUT CAPACITOR CS2A, 4 UNITS A SIDE
xcsap t2p bap cap4
xcsan t2n ban cap4

* DAC CAPACITOR CS2B, 1 UNIT A SIDE
xcsbp t2p bbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsbn t2n bbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* INTEGRATING CAPACITOR CI2, 24 UNITS A SIDE
xci2p_0 x2p y2p cap4
xci2p_1 x2p y2p cap4
xci2p_2 x2p y2p cap4
xci2p_3 x2p y2p cap4
xci2p_4 x2p y2p cap4
xci2p_5 x2p y2p cap4
xci2n_0 x2n y2n cap4
xci2n_1 x2n y2n cap4
xci2n_2 x2n y2n cap4
xci2n_3 x2n y2n cap4
xci2n_4 x2n y2n cap4
xci2n_5 x2n y2n cap4

* SAMPLE Y1, RETURN TO VCMO
* The bottom plates return to vcmo rather than to each other, so the common mode of y1 is sampled against a fixed level and OTA2's input common mode stays at vcmi.
xs_sap bap g1d y1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit switch, 0.8 pF
xs_san ban g1d y1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_rap bap g2d vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_ran ban g2d vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC BOTTOM PLATES
xs_bmp bbp g1d vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_bmn bbn g1d vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_dpp bbp g2dp refp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_dpn bbn g2dp refn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_dnp bbp g2dn refn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_dnn bbn g2dn refp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOP-PLATE SWITCHES
xs_tcp t2p g1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_tcn t2n g1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_tip t2p g2 x2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_tin t2n g2 x2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-ON RESET OF CI2
xs_rsp x2p rst y2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4.8 pF, scaled from sc1
xs_rsn x2n rst y2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ota2's CMFB node, tied to both outputs for the reset as in sc1
xs_rcp y2p rst cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_rcn y2n rst cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
* MIM bottom plates carry about 5 fF a 10 um unit to substrate, which the kit model leaves out.
cw_bap bap vss 25f
cw_ban ban vss 25f
cw_bbp bbp vss 8f
cw_bbn bbn vss 8f
cw_t2p t2p vss 10f
cw_t2n t2n vss 10f
cw_y2p y2p vss 130f
cw_y2n y2n vss 130f
cw_x2p x2p vss 15f
cw_x2n x2n vss 15f
.ends sc2

.subckt cap4 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cap4
