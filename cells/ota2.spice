.subckt ota2 inp inn outp outn cms cmc vcmo g1 g2 ibp vdd vss

* BIAS
xbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; diode, 2.5 uA a finger
xtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3 ; tail, low Vsd at 1.14 V

* INPUT PAIR
* The pair bulk is on vdd. Its body effect lifts the tail node, which keeps the pair saturated at ff_hot.
xm1a xp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; near weak inversion, flicker area
xm2a xn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2b xn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm1b xp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* FIRST-STAGE LOADS
* Each finger is split in two, and the Miller capacitor returns to the low-impedance tap (xqp, xqn).
xl1a xp mid xqp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3 ; same finger as stage 2
xl1ab xqp mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xl2a xn mid xqn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xl2ab xqn mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xl2b xn mid xqn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xl2bb xqn mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xl1b xp mid xqp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xl1bb xqp mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3

* FIRST-STAGE COMMON MODE
* PMOS with its gate on vss and its well on mid. An NMOS with its gate on vdd was tried and
* went almost open at ss_cold, which left the first-stage common mode floating for microseconds.
xr1 mid vss xp mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1 Mohm at ff_hot
xr2 mid vss xn mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf1 xp mid sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; keeps the local loop fast
xcf2 xn mid sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SECOND STAGE
* The second stage, the first-stage loads and the replica use one NMOS finger, so their current
* ratios hold at every corner and the replica predicts cmc. Each m is repeated as mult, because the
* kit mismatch model otherwise draws m fingers as one finger.
xm5p outp xp q5p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xm5pb q5p xp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xm6p outp cmc q6p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6 ; CMFB device
xm6pb q6p cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xm7p outp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6
xm5n outn xn q5n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xm5nb q5n xn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xm6n outn cmc q6n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xm6nb q6n cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xm7n outn ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6

* MILLER COMPENSATION
xrzp xqp vdd zp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nulling resistor, triode
xrzn xqn vdd zn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; Cc 1.5 pF
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* CMFB REFERENCE
* A replica of one second-stage slice is held at vcmo by a slow amplifier, and its CMFB gate
* gives vref. A plain diode replica was off by up to 77 mV because its drain sat far from 0.60 V.
xr7 rd ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/6 of the load
xr5 rd mid q5r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr5b q5r mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6 rd vref q6r vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6b q6r vref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa7 nb ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; amplifier bias, about 0.07 uA
xa8 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9 atail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1 ad rd atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low gm, large area
xa2 vref vcmo atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 ad ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4 vref ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca rd vref sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; Miller, dominant pole
xcb vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; absorbs the phase 1 kicks

* SC CMFB
* The sense side (cms) and the gate side (cmc) are separate ports, joined at the level above, so a bench can
* open the common-mode loop between them.
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; sense
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; switched
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xs1a rtp g1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit switch
xs1b rbp g1 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1c rtn g1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1d rbn g1 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a rtp g2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b rbp g2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2c rtn g2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2d rbn g2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota2
