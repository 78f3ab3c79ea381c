* ota1 alone in the phase-2 connection of integrator 1, input-referred noise
vsupply vdd 0 {vdd}
xdut inp_ota inn outp outn cm cm vcmo g1 g2 ibp trim4 trim3 trim2 trim1 trim0 vdd 0 ota1

* BIAS AND CONTROLS
* The bias block sinks 5 uA from ibp, two 2.5 uA mirror units.
iibp ibp 0 5u
vvcmo vcmo 0 0.6
vg1 g1 0 0
vg2 g2 0 1.7
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* PHASE-2 NETWORK OF INTEGRATOR 1
vsrc inp_ota inp dc 0 ac 1
vref fixed 0 0.5
cs1p inp fixed 2p
cs1n inn fixed 2p
ci1p inp outn 16p
ci1n inn outp 16p
cs2ap outp vcmo 0.8p
cs2an outn vcmo 0.8p
* The rest of the 2.8 pF effective load
clp outp 0 2p
cln outn 0 2p

* HOLDS
* The inputs and the CMFB node touch only capacitors and junctions, so each is held through 1 Mohm, which
* beats gmin at DC, and a 1e12 H choke. A 1 MH choke resonated with the integrator capacitors near 37 Hz and
* put a narrow peak into the band, which made the figure depend on the frequency grid. The CMFB hold is a
* servo that raises the node while the outputs sit above 0.60 V.
vhold_in hold_in 0 0.3
rhold_inp inp choke_inp 1meg noisy=0
lhold_inp choke_inp hold_in 1e12
rhold_inn inn choke_inn 1meg noisy=0
lhold_inn choke_inn hold_in 1e12
vbase base 0 0.5
vtarget target 0 0.6
bsense sense 0 v = (v(outp) + v(outn))/2
eservo hold_cm base sense target 200
rhold_cm cm choke_cm 1meg noisy=0
lhold_cm choke_cm hold_cm 1e12

.control
set num_threads=1
op
let cm_out_v = (v(outp) + v(outn))/2
let cmc_v = v(cm)
let out_diff_mv = 1000*(v(outp) - v(outn))
print cm_out_v cmc_v out_diff_mv
if abs(cm_out_v - 0.6) > 0.01
  echo "ota1_alone: error: output common mode more than 10 mV from 0.60 V, no noise figure"
  quit 1
end

* NOISE ON A 10 HZ GRID, CHECKED ON A 5 HZ GRID
noise v(outp,outn) vsrc lin 780 10 7.8k
noise v(outp,outn) vsrc lin 1559 10 7.8k
setplot noise4
let vn_rms_uv = noise2.inoise_total*1e6
let vn_half_step_uv = inoise_total*1e6
let grid_change_pct = 100*abs(vn_rms_uv/vn_half_step_uv - 1)
print vn_rms_uv vn_half_step_uv grid_change_pct
if grid_change_pct > 1
  echo "ota1_alone: error: the figure moves by more than 1 % when the frequency step is halved"
  quit 1
end
quit
.endc
.end
