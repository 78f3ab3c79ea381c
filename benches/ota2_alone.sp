* ota2 alone in the phase-2 connection of integrator 2, differential and common-mode loop gain by Tian's method
.param boost = {vdd*1.457}
vsupply vdd 0 {vdd}
xdut x2n x2p y2p_drive y2n_drive cms_drive cmc vcmo g1 g2 ibp vdd 0 ota2

* BIAS, REFERENCES AND PHASE-2 GATE LEVELS
* One 2.5 uA unit of the bias block sinks from ibp.
iibp ibp 0 2.5u
vrefp refp_pin 0 0.75
rrefp refp_pin refp 100
crefp refp 0 100p
vrefn refn_pin 0 0.25
rrefn refn_pin refn 100
crefn refn 0 100p
vg1 g1 0 0
vg1d g1d 0 0
vg2 g2 0 {boost}
vg2d g2d 0 {boost}
vg2dp g2dp 0 0
vg2dn g2dn 0 {boost}
vrst rst 0 0

* VCMO HOLD CAPACITOR
* The divider's own 3.9 pF hold capacitor, with its level held as the other floating nodes are.
xcvcmo vcmo 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* INPUT CAPACITORS CS2A, BOTTOM PLATES ON VCMO
xcsap0 t2p bap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsap1 t2p bap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsap2 t2p bap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsap3 t2p bap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsan0 t2n ban sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsan1 t2n ban sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsan2 t2n ban sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsan3 t2n ban sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs_rap bap g2d vcmo 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_ran ban g2d vcmo 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC CAPACITORS CS2B, BOTTOM PLATES ON THE REFERENCES
xcsbp t2p bbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsbn t2n bbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs_dpp bbp g2dp refp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_dpn bbn g2dp refn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_dnp bbp g2dn refn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_dnn bbn g2dn refp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOP-PLATE SWITCHES TO THE OTA INPUTS
xs_tip t2p g2 x2p 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_tin t2n g2 x2n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING CAPACITORS CI2, 24 UNITS A SIDE
xci2p0 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p1 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p2 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p3 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p4 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p5 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p6 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p7 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p8 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p9 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p10 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p11 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p12 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p13 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p14 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p15 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p16 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p17 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p18 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p19 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p20 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p21 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p22 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2p23 x2p y2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n0 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n1 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n2 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n3 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n4 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n5 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n6 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n7 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n8 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n9 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n10 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n11 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n12 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n13 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n14 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n15 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n16 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n17 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n18 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n19 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n20 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n21 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n22 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xci2n23 x2n y2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* OPEN RESET SWITCHES ON THE OTA NODES
xs_rsp x2p rst y2p 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_rsn x2n rst y2n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_rcp y2p rst cmc 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_rcn y2n rst cmc 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR INPUT DEVICES IN RESET
* The clocked tail is off and the precharge devices hold both drains at vdd.
xcmp_inp vdd y2p ctail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_inn vdd y2n ctail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_tail ctail 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ESTIMATED WIRE LOADS OF INTEGRATOR 2
cw_bap bap 0 25f
cw_ban ban 0 25f
cw_bbp bbp 0 8f
cw_bbn bbn 0 8f
cw_t2p t2p 0 10f
cw_t2n t2n 0 10f
cw_x2p x2p 0 15f
cw_x2n x2n 0 15f
cw_y2p y2p 0 150f
cw_y2n y2n 0 150f
cw_vcmo vcmo 0 40f

* TIAN PROBES
vloop_p y2p y2p_drive dc 0 ac 0
vloop_n y2n y2n_drive dc 0 ac 0
iloop_p 0 y2p_drive dc 0 ac 0
iloop_n 0 y2n_drive dc 0 ac 0
vloop_c cmc cms_drive dc 0 ac 0
iloop_c 0 cms_drive dc 0 ac 0

* HOLDS
* Every hold is a source behind 1 Mohm, which beats gmin at DC, and a 1e12 H choke, which is open in .ac.
* The CMFB node is servoed to 0.60 V of output common mode, and the noninverting input to zero output
* difference, because two inputs held apart would leave their difference across the open-loop gain. Both
* servos are clamped inside the supply, which keeps the operating point out of solutions with nodes below ground.
vhold_vcmo hold_vcmo 0 0.6
rhold_vcmo vcmo choke_vcmo 1meg noisy=0
lhold_vcmo choke_vcmo hold_vcmo 1e12
vhold_x2p hold_x2p 0 0.3
rhold_x2p x2p choke_x2p 1meg noisy=0
lhold_x2p choke_x2p hold_x2p 1e12
bservo_x2n hold_x2n 0 v = min(max(0.3 - (v(y2p) - v(y2n)), 0.2), 0.4)
rhold_x2n x2n choke_x2n 1meg noisy=0
lhold_x2n choke_x2n hold_x2n 1e12
bservo_cmc hold_cmc 0 v = min(max(0.5 + 200*((v(y2p) + v(y2n))/2 - 0.6), 0.2), 0.9)
rhold_cmc cmc choke_cmc 1meg noisy=0
lhold_cmc choke_cmc hold_cmc 1e12

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm_out_v = (v(y2p) + v(y2n))/2
let out_diff_mv = 1000*(v(y2p) - v(y2n))
let cmc_v = v(cmc)
let vref_v = v(xdut.vref)
let held_x2p_mv = 1000*(v(x2p) - v(hold_x2p))
let held_x2n_mv = 1000*(v(x2n) - v(hold_x2n))
let held_vcmo_mv = 1000*(v(vcmo) - v(hold_vcmo))
let held_cmc_mv = 1000*(v(cmc) - v(hold_cmc))
print cm_out_v out_diff_mv cmc_v vref_v v(x2p) v(x2n)
print held_x2p_mv held_x2n_mv held_vcmo_mv held_cmc_mv
print v(xdut.xp) v(xdut.xn) v(xdut.mid) v(xdut.tail) v(ibp) v(xdut.rd) v(xdut.ad) v(xdut.atail)
if abs(cm_out_v - 0.6) > 0.01
  echo "ota2_alone: error: output common mode more than 10 mV from 0.60 V"
  quit 1
end
if abs(out_diff_mv) > 1
  echo "ota2_alone: error: output difference above 1 mV at the operating point"
  quit 1
end
if abs(held_x2p_mv) > 0.1 or abs(held_x2n_mv) > 0.1 or abs(held_vcmo_mv) > 0.1 or abs(held_cmc_mv) > 0.1
  echo "ota2_alone: error: a held node is more than 0.1 mV from its hold source"
  quit 1
end

* DIFFERENTIAL INJECTIONS
alter @vloop_p[acmag] = 1
alter @vloop_n[acmag] = 1
alter @vloop_n[acphase] = 180
ac dec 40 1k 1g
wrdata diff_voltage.txt v(y2p_drive) v(y2n_drive) v(y2p) v(y2n)
alter @vloop_p[acmag] = 0
alter @vloop_n[acmag] = 0
alter @iloop_p[acmag] = 1
alter @iloop_n[acmag] = 1
alter @iloop_n[acphase] = 180
ac dec 40 1k 1g
wrdata diff_current.txt i(vloop_p) i(vloop_n)
alter @iloop_p[acmag] = 0
alter @iloop_n[acmag] = 0

* COMMON-MODE INJECTIONS
alter @vloop_c[acmag] = 1
ac dec 40 1k 1g
wrdata cm_voltage.txt v(cms_drive) v(cmc)
alter @vloop_c[acmag] = 0
alter @iloop_c[acmag] = 1
ac dec 40 1k 1g
wrdata cm_current.txt i(vloop_c)
quit
.endc
.end
