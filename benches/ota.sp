OTA loop gain: first and second stage in their integrators, held in the transfer phase

* Supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
venable en 0 {vdd}

* bias block: OTA references, VCMI and VREFH; its two spare outputs sink into
* diodes like the OTAs' own
xbias en vref ib1 ib2 ibspare1 ibspare2 vcmi vrefh vcmc vdd 0 bias
xspare1 ibspare1 ibspare1 vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xspare2 ibspare2 ibspare2 vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Phases held in the transfer state: P2 and P2D high, everything else low
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp1ed p1ed 0 0
vp1edb p1edb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
venb enb 0 0
vswap swap 0 0
vselhigh selhigh 0 {vdd}

* Signal sources through 500 ohm, and the Q path's outputs at rest
vinp inp_source 0 {vref}
vinn inn_source 0 {vref}
rinp inp_source inp 500
rinn inn_source inn 500
vcrossp crossp 0 {vref}
vcrossn crossn 0 {vref}

* Stage 1: integrator_core and the I-path integrator, cut at the summing nodes
* DAC1 holds code 4 (units 0 to 3 selected).
xcore1 sum1p_amp sum1n_amp u1p u1n ib1 p1 p1b p2 p2b vref vdd 0 d1tp d1tn d2tp d2tn
+ d1b0p d1b1p d1b2p d1b3p d1b4p d1b5p d1b6p d1b0n d1b1n d1b2n d1b3n d1b4n d1b5n d1b6n
+ d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n integrator_core
xdacsw1 d1tp d1tn d2tp d2tn
+ d1b0p d1b1p d1b2p d1b3p d1b4p d1b5p d1b6p d1b0n d1b1n d1b2n d1b3n d1b4n d1b5n d1b6n
+ d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n
+ selhigh selhigh selhigh selhigh 0 0 0 selhigh selhigh selhigh 0 0 0 0
+ sum1p_amp sum1n_amp vcmi vcmi swap p1 p2 p2d vref vrefh vcmi vdd 0 dac_switches
xin1p inp b1p p1ed p1edb vdd 0 bootstrap_switch
xin1n inn b1n p1ed p1edb vdd 0 bootstrap_switch
xint1 b1p b1n crossn crossp u1p u1n sum1p_net sum1n_net p1e p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=1

* Stage-1 output loads: Q-path cross branch, stage-2 input branch
xinl1qp inp bl1qp p1ed p1edb vdd 0 bootstrap_switch
xinl1qn inn bl1qn p1ed p1edb vdd 0 bootstrap_switch
xload1q bl1qp bl1qn u1p u1n load1qp load1qn vcmi vcmi p1e p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=1
xinl2p u1p bl2p p1d p1db vdd 0 input_gate
xinl2n u1n bl2n p1d p1db vdd 0 input_gate
xload2 bl2p bl2n crossp crossn load2p load2n vcmi vcmi p1 p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=2
vload1qp load1qp 0 {vref}
vload1qn load1qn 0 {vref}
vload2p load2p 0 {vref}
vload2n load2n 0 {vref}

* Stage 2: OTA and the I-path second integrator, cut at the summing nodes
xota2 sum2p_amp sum2n_amp u2p u2n ib2 p1 p1b p2 p2b vref vdd 0 ota stage=2
xin2p u1p b2p p1d p1db vdd 0 input_gate
xin2n u1n b2n p1d p1db vdd 0 input_gate
xint2 b2p b2n crossn crossp u2p u2n sum2p_net sum2n_net p1 p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=2

* Stage 1 again, held in P1 (hold) with its own phases
* In the hold phase the feedback factor rises toward 0.65 and the output
* carries the damping, cross and stage-2 sampling capacitors, so this loop has
* its own crossover.
vh1 h1 0 {vdd}
vh1b h1b 0 0
vh2 h2 0 0
vh2b h2b 0 {vdd}
xcoreh sumhp_amp sumhn_amp uhp uhn ib3 h1 h1b h2 h2b vref vdd 0 dh1tp dh1tn dh2tp dh2tn
+ dh1b0p dh1b1p dh1b2p dh1b3p dh1b4p dh1b5p dh1b6p dh1b0n dh1b1n dh1b2n dh1b3n dh1b4n dh1b5n dh1b6n
+ dh2b0p dh2b1p dh2b2p dh2b3p dh2b4p dh2b5p dh2b6p dh2b0n dh2b1n dh2b2n dh2b3n dh2b4n dh2b5n dh2b6n integrator_core
xdacswh dh1tp dh1tn dh2tp dh2tn
+ dh1b0p dh1b1p dh1b2p dh1b3p dh1b4p dh1b5p dh1b6p dh1b0n dh1b1n dh1b2n dh1b3n dh1b4n dh1b5n dh1b6n
+ dh2b0p dh2b1p dh2b2p dh2b3p dh2b4p dh2b5p dh2b6p dh2b0n dh2b1n dh2b2n dh2b3n dh2b4n dh2b5n dh2b6n
+ selhigh selhigh selhigh selhigh 0 0 0 selhigh selhigh selhigh 0 0 0 0
+ sumhp_amp sumhn_amp vcmi vcmi swap h1 h2 h2 vref vrefh vcmi vdd 0 dac_switches
xininthp inp bot_inthp h1 h1b vdd 0 bootstrap_switch
xininthn inn bot_inthn h1 h1b vdd 0 bootstrap_switch
xinth bot_inthp bot_inthn crossn crossp uhp uhn sumhp_net sumhn_net h1 h1 h1b h1 h1b
+ h2 h2b h2 h2b enb vcmi vdd 0 integrator stage=1
xinloadhqp inp bot_loadhqp h1 h1b vdd 0 bootstrap_switch
xinloadhqn inn bot_loadhqn h1 h1b vdd 0 bootstrap_switch
xloadhq bot_loadhqp bot_loadhqn uhp uhn loadhqp loadhqn vcmi vcmi h1 h1 h1b h1 h1b
+ h2 h2b h2 h2b enb vcmi vdd 0 integrator stage=1
xinloadh2p uhp bot_loadh2p h1 h1b vdd 0 input_gate
xinloadh2n uhn bot_loadh2n h1 h1b vdd 0 input_gate
xloadh2 bot_loadh2p bot_loadh2n crossp crossn loadh2p loadh2n vcmi vcmi h1 h1 h1b h1 h1b
+ h2 h2b h2 h2b enb vcmi vdd 0 integrator stage=2
vloadhqp loadhqp 0 {vref}
vloadhqn loadhqn 0 {vref}
vloadh2p loadh2p 0 {vref}
vloadh2n loadh2n 0 {vref}
ibias3 ib3 0 10u

* Loop cuts for Tian's injection
vcut1p sum1p_amp sum1p_net dc 0 ac 0
vcut1n sum1n_amp sum1n_net dc 0 ac 0
icut1p 0 sum1p_amp dc 0 ac 0
icut1n 0 sum1n_amp dc 0 ac 0
vcut2p sum2p_amp sum2p_net dc 0 ac 0
vcut2n sum2n_amp sum2n_net dc 0 ac 0
icut2p 0 sum2p_amp dc 0 ac 0
icut2n 0 sum2n_amp dc 0 ac 0
vcuthp sumhp_amp sumhp_net dc 0 ac 0
vcuthn sumhn_amp sumhn_net dc 0 ac 0
icuthp 0 sumhp_amp dc 0 ac 0
icuthn 0 sumhn_amp dc 0 ac 0

* Forcing capacitors for the common-mode loop, 1 F when active and 1 aF when idle
vforce force 0 dc 0 ac 1
cforce1c force xcore1.xota.cmfb 1e-18
cforce1p force u1p 1e-18
cforce1n force u1n 1e-18
cforce2c force xota2.cmfb 1e-18
cforce2p force u2p 1e-18
cforce2n force u2n 1e-18

* DC paths for the operating point, inert above 100 Hz
* The summing nodes and the shorted bottom plates float in a held transfer
* phase, so 1 Gohm ties them to their working levels. The common-mode feedback
* node holds its charge on capacitors: a servo through 1 GH sets it where the
* refresh would leave it, output common mode minus VCMO above bias_cm.
rhold1p sum1p_amp vcmi 1g
rhold1n sum1n_amp vcmi 1g
rhold2p sum2p_amp vcmi 1g
rhold2n sum2n_amp vcmi 1g
rholdhp sumhp_amp vcmi 1g
rholdhn sumhn_amp vcmi 1g
rbottom1s b1p vref 1g
rbottom1c xint1.bottom_cp vref 1g
rbottom1d xint1.bottom_dp vref 1g
rbottom2s b2p vref 1g
rbottom2c xint2.bottom_cp vref 1g
rbottom2d xint2.bottom_dp vref 1g
rbottomq1s bl1qp vref 1g
rbottomq1c xload1q.bottom_cp vref 1g
rbottomq1d xload1q.bottom_dp vref 1g
rbottomq2s bl2p vref 1g
rbottomq2c xload2.bottom_cp vref 1g
rbottomq2d xload2.bottom_dp vref 1g
bservo1 servo1 0 v = v(xcore1.xota.bias_cm) + (v(u1p) + v(u1n))/2 - v(vref)
lservo1 servo1 xcore1.xota.cmfb 1e9
bservo2 servo2 0 v = v(xota2.bias_cm) + (v(u2p) + v(u2n))/2 - v(vref)
lservo2 servo2 xota2.cmfb 1e9
bservoh servoh 0 v = v(xcoreh.xota.bias_cm) + (v(uhp) + v(uhn))/2 - v(vref)
lservoh servoh xcoreh.xota.cmfb 1e9

.control
set num_threads=1
op

* Run 1: differential loop, voltage injection
alter vcut1p ac = 0.5
alter vcut1n ac = -0.5
alter vcut2p ac = 0.5
alter vcut2n ac = -0.5
alter vcuthp ac = 0.5
alter vcuthn ac = -0.5
ac dec 40 100 3g
let tvh = -(v(sumhp_net) - v(sumhn_net))/(v(sumhp_amp) - v(sumhn_amp))
let tv1 = -(v(sum1p_net) - v(sum1n_net))/(v(sum1p_amp) - v(sum1n_amp))
let tv2 = -(v(sum2p_net) - v(sum2n_net))/(v(sum2p_amp) - v(sum2n_amp))
let gain1 = (v(u1p) - v(u1n))/(v(sum1p_amp) - v(sum1n_amp))
let gain2 = (v(u2p) - v(u2n))/(v(sum2p_amp) - v(sum2n_amp))
alter vcut1p ac = 0
alter vcut1n ac = 0
alter vcut2p ac = 0
alter vcut2n ac = 0
alter vcuthp ac = 0
alter vcuthn ac = 0

* Run 2: differential loop, current injection
alter icut1p ac = 0.5
alter icut1n ac = -0.5
alter icut2p ac = 0.5
alter icut2n ac = -0.5
alter icuthp ac = 0.5
alter icuthn ac = -0.5
ac dec 40 100 3g
let tih = (i(vcuthp) - i(vcuthn))/(1 - i(vcuthp) + i(vcuthn))
let ti1 = (i(vcut1p) - i(vcut1n))/(1 - i(vcut1p) + i(vcut1n))
let ti2 = (i(vcut2p) - i(vcut2n))/(1 - i(vcut2p) + i(vcut2n))
alter icut1p ac = 0
alter icut1n ac = 0
alter icut2p ac = 0
alter icut2n ac = 0
alter icuthp ac = 0
alter icuthn ac = 0

* Run 3: common-mode loop, forced at the feedback node
alter cforce1c 1
alter cforce2c 1
ac dec 40 100 3g
let cmout1 = (v(u1p) + v(u1n))/2
let cmout2 = (v(u2p) + v(u2n))/2
alter cforce1c 1e-18
alter cforce2c 1e-18

* Run 4: common-mode loop, forced at the outputs
alter cforce1p 1
alter cforce1n 1
alter cforce2p 1
alter cforce2n 1
ac dec 40 100 3g
let cmsense1 = v(xcore1.xota.cmfb)
let cmsense2 = v(xota2.cmfb)

* Loop gains
* The differential loop combines the two injections after Middlebrook. The
* common-mode loop cannot be cut inside the OTA, so it is the product of the
* two forced transfers, feedback node to output and back, whose 1 + T has the
* closed-loop common-mode poles as its zeros.
let loop1 = (ac1.tv1*ac2.ti1 - 1)/(ac1.tv1 + ac2.ti1 + 2)
let loop2 = (ac1.tv2*ac2.ti2 - 1)/(ac1.tv2 + ac2.ti2 + 2)
let looph = (ac1.tvh*ac2.tih - 1)/(ac1.tvh + ac2.tih + 2)
let cmloop1 = -ac3.cmout1*cmsense1
let cmloop2 = -ac3.cmout2*cmsense2

let loop1_db = db(loop1)
let loop2_db = db(loop2)
let looph_db = db(looph)
let cmloop1_db = db(cmloop1)
let cmloop2_db = db(cmloop2)
let loop1_phase = 180/pi*cph(loop1)
let loop2_phase = 180/pi*cph(loop2)
let looph_phase = 180/pi*cph(looph)
let cmloop1_phase = 180/pi*cph(cmloop1)
let cmloop2_phase = 180/pi*cph(cmloop2)
let gain1_db = db(ac1.gain1)
let gain2_db = db(ac1.gain2)

* A crossing that is never found leaves its guard at -1, which fails the row
let dc_gain_stage1_db = -1
let dc_gain_stage2_db = -1
let loop_gain_stage1_db = -1
let loop_gain_stage2_db = -1
let cross1 = -1
let cross2 = -1
let crossh = -1
let phaseh = -181
let cmcross1 = -1
let cmcross2 = -1
let phase1 = -181
let phase2 = -181
let cmphase1 = -181
let cmphase2 = -181

meas ac dc_gain_stage1_db find gain1_db at=1e3
meas ac dc_gain_stage2_db find gain2_db at=1e3
meas ac loop_gain_stage1_db find loop1_db at=1e3
meas ac loop_gain_stage2_db find loop2_db at=1e3
meas ac cross1 when loop1_db=0 fall=1
meas ac cross2 when loop2_db=0 fall=1
meas ac crossh when looph_db=0 fall=1
meas ac cmcross1 when cmloop1_db=0 fall=1
meas ac cmcross2 when cmloop2_db=0 fall=1
if cross1 > 0
  meas ac phase1 find loop1_phase at=$&cross1
end
if cross2 > 0
  meas ac phase2 find loop2_phase at=$&cross2
end
if crossh > 0
  meas ac phaseh find looph_phase at=$&crossh
end
if cmcross1 > 0
  meas ac cmphase1 find cmloop1_phase at=$&cmcross1
end
if cmcross2 > 0
  meas ac cmphase2 find cmloop2_phase at=$&cmcross2
end

let phase_margin_stage1_deg = 180 + phase1
let phase_margin_stage2_deg = 180 + phase2
let cm_phase_margin_stage1_deg = 180 + cmphase1
let cm_phase_margin_stage2_deg = 180 + cmphase2
let phase_margin_hold_stage1_deg = 180 + phaseh
let crossover_hold_stage1_mhz = crossh/1e6
let crossover_stage1_mhz = cross1/1e6
let crossover_stage2_mhz = cross2/1e6
let cm_crossover_stage1_mhz = cmcross1/1e6
let cm_crossover_stage2_mhz = cmcross2/1e6

let dc_gain_db = min(dc_gain_stage1_db, dc_gain_stage2_db)
let phase_margin_deg = min(phase_margin_stage1_deg, phase_margin_stage2_deg)
let cm_phase_margin_deg = min(cm_phase_margin_stage1_deg, cm_phase_margin_stage2_deg)

echo dc_gain_db = $&dc_gain_db
echo phase_margin_deg = $&phase_margin_deg
echo cm_phase_margin_deg = $&cm_phase_margin_deg
echo dc_gain_stage1_db = $&dc_gain_stage1_db
echo dc_gain_stage2_db = $&dc_gain_stage2_db
echo loop_gain_stage1_db = $&loop_gain_stage1_db
echo loop_gain_stage2_db = $&loop_gain_stage2_db
echo phase_margin_stage1_deg = $&phase_margin_stage1_deg
echo phase_margin_stage2_deg = $&phase_margin_stage2_deg
echo cm_phase_margin_stage1_deg = $&cm_phase_margin_stage1_deg
echo cm_phase_margin_stage2_deg = $&cm_phase_margin_stage2_deg
echo phase_margin_hold_stage1_deg = $&phase_margin_hold_stage1_deg
echo crossover_stage1_mhz = $&crossover_stage1_mhz
echo crossover_hold_stage1_mhz = $&crossover_hold_stage1_mhz
echo crossover_stage2_mhz = $&crossover_stage2_mhz
echo cm_crossover_stage1_mhz = $&cm_crossover_stage1_mhz
echo cm_crossover_stage2_mhz = $&cm_crossover_stage2_mhz
.endc

.end
