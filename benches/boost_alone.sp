* clock-boost driver alone on the load of boosted net g1, lowest boosted high
xdut phase g vdd 0 boost

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 200n {vdd})

* CLOCK PIN, 1 NS EDGES THROUGH 100 OHM
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clk_source clk 100

* PHASE-1 OUTPUT STAGE OF THE CLOCK GENERATOR
* The buffer and final inverter of p1 (xn7, xp7, xn8, xp8), so the driver input sees the real edge.
xbuffer_n phase_bar clk 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer_p phase_bar clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfinal_n phase phase_bar 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfinal_p phase phase_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94

* SWITCH TERMINALS
* Bench-only holds at the levels the switches connect to. Each switch has both terminals on one level, as it
* has once its capacitor has settled. vref is the CMFB reference, held mid-window.
vvcmi vcmi 0 0.3
vvcmo vcmo 0 0.6
vvref vref 0 0.5

* SWITCH GATES ON G1
* g1 has the lowest boosted high of the eight nets in the macro's boost bench at ss_cold_caplow (1.6347 V), the
* corner nearest the limit. It carries the most real gate (14.84 um), which keeps its capacitance when Cb and the
* MIM ballasts fall with the cap corner. Its switches are those of sc1 and sc2 and the SC CMFB of ota1 and ota2.
xsc1_tcp vcmi g vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc1_tcn vcmi g vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc1_gcp vcmi g vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc1_gcn vcmi g vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc2_tcp vcmi g vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc2_tcn vcmi g vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota1_s1a vcmo g vcmo 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota1_s1b vref g vref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota1_s1c vcmo g vcmo 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota1_s1d vref g vref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota2_s1a vcmo g vcmo 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota2_s1b vref g vref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota2_s1c vcmo g vcmo 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota2_s1d vref g vref 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BALLAST AND WIRE
xballast g 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ as xballast_g1 of the macro
cwire g 0 38.7f $ 25 fF estimated between blocks, 6.8 fF of drawn ota1 and 6.9 fF of drawn ota2 wiring

.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
save v(g) v(phase) v(vdd)
tran 0.1n 5.1u 0 0.5n uic

* ACTIVE CLOCKS AFTER START-UP
* Phase 1 rises at the start of each period, so eight intervals begin after 1 us and end before 5.1 us. Each
* high level is the lowest g over the middle 60 % of its interval.
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let lowest = 100
let boosted = 0
let previous_end = 0
let k = 1
while k <= 8
  meas tran begin_t when v(phase)=$&half rise=$&k td=0.9u
  meas tran end_t when v(phase)=$&half fall=1 td=$&begin_t
  let span = end_t - begin_t
  if span < 100n or span > 400n or begin_t < previous_end
    echo "boost_alone: error: active interval $&k from $&begin_t to $&end_t s is not a phase-1 interval"
    quit 1
  end
  let from_t = begin_t + 0.2*span
  let to_t = end_t - 0.2*span
  meas tran high min v(g) from=$&from_t to=$&to_t
  echo "* clock $&k at $&begin_t s, high $&high V"
  if high < lowest
    let lowest = high
  end
  if high > supply + 0.1
    let boosted = boosted + 1
  end
  let previous_end = end_t
  let k = k + 1
end
if boosted = 0
  echo "boost_alone: error: no boosted edge after 1 us"
  quit 1
end

let vboost_min_v = lowest
let boosted_clocks = boosted
print vboost_min_v boosted_clocks
quit
.endc
.end
