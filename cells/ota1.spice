.subckt ota1 inp inn outp outn cms cmc vcmo g1 g2 ibp trim4 trim3 trim2 trim1 trim0 vdd vss

* BIAS
xbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 ; diode, 2.5 uA a finger
xtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10 ; tail, low Vsd at 1.14 V

* INPUT PAIR
* The pair bulk is on vdd. Its body effect lifts the tail node, which keeps the pair saturated at ff_hot.
xm1a xp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; near weak inversion, flicker area
xm2a xn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
xm2b xn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
xm1b xp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 ad=34.8 as=34.8 pd=240.6 ps=240.6

* FIRST-STAGE LOADS
* Each finger is split in two, and the Miller capacitor returns to the low-impedance tap (xqp, xqn). The
* split finger has the W/L of a second-stage finger. Its area is set by flicker noise, and most of it is in
* the lower device, because gate area on the tap lowers the phase margin.
xl1a xp mid xqp vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8
xl1ab xqp mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8 ; W/L 0.5 with the upper device
xl2a xn mid xqn vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8
xl2ab xqn mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8
xl2b xn mid xqn vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8
xl2bb xqn mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8
xl1b xp mid xqp vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=1.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8
xl1bb xqp mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=7.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=8 mult=8

* FIRST-STAGE COMMON MODE
* PMOS with its gate on vss and its well on mid. An NMOS with its gate on vdd was tried and
* went almost open at ss_cold, which left the first-stage common mode floating for microseconds.
xr1 mid vss xp mid sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 0.5 Mohm at ff_hot; at 0.42 um the local loop rang near 90 kHz at ss_cold
xr2 mid vss xn mid sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcf1 xp mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; keeps the local loop fast
xcf2 xn mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TRIM INVERTERS
xi4n t4b trim4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p t4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi3n t3b trim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p t3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n t2b trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p t2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n t1b trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n t0b trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRIM BIAS
* The half units mirror a bank of their own geometry, fed from two tail fingers through a 4:1 NMOS divider.
* Fed from ibp directly, the narrow half units moved against the wide tail across process, and the step spread
* 1.6x from ss_cold to ff_hot.
xtr tref ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 ; two tail fingers, 5 uA
xtd tref tref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xto tb tref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; 1.25 uA into the bank
xtb tb tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=19 mult=19 ; half-unit bank

* TRIM HALF UNITS
* Each bit has two equal groups of half units. A clear bit feeds one group to each load, and a set
* bit sends both groups to the side node, so the summed load current does not depend on the code.
xu0a0 a0 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half unit, about 66 nA
xu0b0 b0 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1a0 a1 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1a1 a1 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1b0 b1 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1b1 b1 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2a0 a2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2a1 a2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2a2 a2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2a3 a2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2b0 b2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2b1 b2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2b2 b2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2b3 b2 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a0 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a1 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a2 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a3 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a4 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a5 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a6 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3a7 a3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b0 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b1 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b2 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b3 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b4 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b5 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b6 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3b7 b3 tb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=7.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRIM STEERING
* PMOS switches, because an NMOS switch with its source near 0.55 V has too little gate drive at 1.14 V.
xa0o xp trim0 a0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa0s side t0b a0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0o xn trim0 b0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0s side t0b b0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1o xp trim1 a1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1s side t1b a1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1o xn trim1 b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1s side t1b b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2o xp trim2 a2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2s side t2b a2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2o xn trim2 b2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2s side t2b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3o xp trim3 a3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3s side t3b a3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3o xn trim3 b3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3s side t3b b3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Current into xn acts as a positive input, so trim4 = 0 adds the code to inp - inn.
xsn xn trim4 side vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp xp t4b side vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SECOND STAGE
* The common-source devices have the W/L of the split load finger, so their current ratio holds at every
* corner. Each m is repeated as mult, because the kit mismatch model otherwise draws m fingers as one finger.
* The output common mode recovers from a slewing kick only through xm6, because the Miller capacitors load it
* too. xm6 therefore takes about half of the xm7 current.
xm5p outp xp q5p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=18 mult=18
xm5pb q5p xp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=18 mult=18
xm6p outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=1.5 ad=3.915 as=3.915 pd=27.58 ps=27.58 ; CMFB device, about 13 uA for gm
xm7p outp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=12 mult=12 ; the excess over xm5 feeds xm6
xm5n outn xn q5n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=18 mult=18
xm5nb q5n xn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=18 mult=18
xm6n outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=1.5 ad=3.915 as=3.915 pd=27.58 ps=27.58
xm7n outn ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=12 mult=12

* MILLER COMPENSATION
xrzp xqp vdd zp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nulling resistor, triode
xrzn xqn vdd zn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=44 l=44 ; Cc 3.9 pF
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* CMFB REFERENCE
* A slow amplifier sets vref so that the mean output common mode equals vcmo. Each output has its own pair
* and tail against vcmo, so a differential swing moves both pair currents oppositely and leaves the balance
* at the true common mode. The switched capacitors refresh the CMFB level in about two clocks, and the
* amplifier integrates on 0.45 pF, a few times slower.
xa7 nb ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; amplifier bias, about 0.05 uA
xa8 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9p atailp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa9n atailn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p ad outp atailp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pair on outp, low gm, area for 2 mV offset
xa2p vref vcmo atailp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1n ad outn atailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2n vref vcmo atailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The 50 nA tails leave both tail nodes with about 3 fF while the bias starts, and a start with the outputs at 0 V
* lifts the pair gates by 1 V in 3 ns. The pairs' channel charge then drove the nodes to 2.5 V in the simulation.
* 100 fF on each holds them below 0.4 V and adds a pole far above the amplifier's unity gain.
xctp atailp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; tail hold, about 100 fF
xctn atailn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xa3 ad ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 vref ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The integrating capacitor is split between the rails, so vref powers up near half of vdd. Held at vss it
* started at 0 V, and the first phase-2 transfer of the switched capacitors pulled cmc to -0.18 V, which put
* 2.04 V across the CMFB switches at ff_hot_caphigh.
xcbl vref vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 ; integrating, lower half
xcbh vref vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 ; integrating, upper half

* SC CMFB
* The sense side (cms) and the gate side (cmc) are separate ports, joined at the level above, so a bench can
* open the common-mode loop between them.
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; sense
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; switched, equal to the sense capacitor
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs1a rtp g1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit switch
xs1b rbp g1 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1c rtn g1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1d rbn g1 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a rtp g2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b rbp g2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2c rtn g2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2d rbn g2 cms vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota1
