First integrator settling at the modulator's own edges

* Supply, reference and enable ramp up over 10 ns. No DC operating point of
* the clock generator converges at ss, -40 C, while one at zero supply does.
vsupply vdd 0 pwl(0 0 10n {vdd})
vreference vref 0 pwl(0 0 10n {vref})
venable en 0 pwl(0 0 10n {vdd})

* bias block: OTA references, VCMI and VREFH
xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias

* 16 MHz clock through the clock generator
vclock clk 0 pulse(0 {vdd} 0 0.1n 0.1n 31.15n 62.5n)
xclock clk p1 p1b p1d p1db p1e p1eb p1ed p1edb p2 p2b p2d p2db cmpb vdd 0 clockgen

* Integrators held discharged for ten clocks, then running for eight more
* before the test pattern, so that the references settle under the load of
* running integrators (VCMI moves by about 3 mV at fast when they start).
* Until the test pattern the input rests at zero and the I and Q paths take
* codes 3 and 4 in turn, which keeps the integrators within 0.1 V.
venb enb 0 pwl(0 {vdd} 634n {vdd} 634.1n 0)

* I input through 500 ohm: -0.25 V, -0.1 V, then a step to +0.3 V differential
* in the measured clock. The Q input rests at zero.
vxp xp_source 0 pwl(0 {vref} 1126n {vref} 1126.1n {vref - 0.125} 1188.5n {vref - 0.125} 1188.6n {vref - 0.05} 1251n {vref - 0.05} 1251.1n {vref + 0.15})
vxn xn_source 0 pwl(0 {vref} 1126n {vref} 1126.1n {vref + 0.125} 1188.5n {vref + 0.125} 1188.6n {vref + 0.05} 1251n {vref + 0.05} 1251.1n {vref - 0.15})
rxp xp_source xip 500
rxn xn_source xin 500
vqp xq_source 0 {vref}
rqp xq_source xqp 500
rqn xq_source xqn 500

* DAC selects, thermometer coded, and the swap, changing just after P1 rises
* Codes (I, Q) are (1, 2), (3, 3) and (2, 5) in the last three clocks, so the
* measured transfer moves the I output by about 0.56 V with input, cross,
* damping and DAC charges all present.
vsel1_0 sel1_0 0 pwl(0 {vdd})
vsel1_1 sel1_1 0 pwl(0 {vdd} 1134n {vdd} 1134.1n 0 1196.5n 0 1196.6n {vdd})
vsel1_2 sel1_2 0 pwl(0 {vdd} 1134n {vdd} 1134.1n 0 1196.5n 0 1196.6n {vdd} 1259n {vdd} 1259.1n 0 1321.5n 0 1321.6n {vdd})
vsel1_3 sel1_3 0 pwl(0 0 1321.5n 0 1321.6n {vdd})
vsel1_4 sel1_4 0 pwl(0 0 1321.5n 0 1321.6n {vdd})
vsel1_5 sel1_5 0 pwl(0 0)
vsel1_6 sel1_6 0 pwl(0 0)
vsel2_0 sel2_0 0 pwl(0 {vdd})
vsel2_1 sel2_1 0 pwl(0 {vdd})
vsel2_2 sel2_2 0 pwl(0 {vdd} 1134n {vdd} 1134.1n 0 1196.5n 0 1196.6n {vdd} 1321.5n {vdd} 1321.6n 0)
vsel2_3 sel2_3 0 pwl(0 {vdd} 1134n {vdd} 1134.1n 0 1259n 0 1259.1n {vdd} 1321.5n {vdd} 1321.6n 0)
vsel2_4 sel2_4 0 pwl(0 0 1259n 0 1259.1n {vdd} 1321.5n {vdd} 1321.6n 0)
vsel2_5 sel2_5 0 pwl(0 0)
vsel2_6 sel2_6 0 pwl(0 0)
vswap swap 0 pulse(0 {vdd} 71.5n 0.1n 0.1n 62.4n 125n)

* First stage, I path: the integrator and its core
xinint1ip xip bot_int1ip p1ed p1edb vdd 0 bootstrap_switch
xinint1in xin bot_int1in p1ed p1edb vdd 0 bootstrap_switch
xint1i bot_int1ip bot_int1in u1qn u1qp u1ip u1in s1ip s1in p1e p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=1
xcore s1ip s1in u1ip u1in ib1i p1 p1b p2 p2b vref vdd 0 d1tp d1tn d2tp d2tn
+ d1b0p d1b1p d1b2p d1b3p d1b4p d1b5p d1b6p d1b0n d1b1n d1b2n d1b3n d1b4n d1b5n d1b6n
+ d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n integrator_core
xdacsw d1tp d1tn d2tp d2tn
+ d1b0p d1b1p d1b2p d1b3p d1b4p d1b5p d1b6p d1b0n d1b1n d1b2n d1b3n d1b4n d1b5n d1b6n
+ d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6
+ s1ip s1in s1qp s1qn swap p1 p2 p2d vref vrefh vcmi vdd 0 dac_switches

* First stage, Q path: supplies the cross charge and takes DAC2 when not swapped
xinint1qp xqp bot_int1qp p1ed p1edb vdd 0 bootstrap_switch
xinint1qn xqn bot_int1qn p1ed p1edb vdd 0 bootstrap_switch
xint1q bot_int1qp bot_int1qn u1ip u1in u1qp u1qn s1qp s1qn p1e p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=1
xota1q s1qp s1qn u1qp u1qn ib1q p1 p1b p2 p2b vref vdd 0 ota stage=1

* Second stage, I path, as the load on the first stage's output
xinint2ip u1ip bot_int2ip p1d p1db vdd 0 input_gate
xinint2in u1in bot_int2in p1d p1db vdd 0 input_gate
xint2i bot_int2ip bot_int2in vref vref u2ip u2in s2ip s2in p1 p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=2
xota2i s2ip s2in u2ip u2in ib2i p1 p1b p2 p2b vref vdd 0 ota stage=2

.option reltol=2e-4

.control
set num_threads=1
save v(u1ip) v(u1in) v(u1qp) v(u1qn) v(p2) v(s1ip) v(s1in) v(vdd) v(vcmi) v(vrefh)
tran 0.05n 1330n 0 0.1n uic

let output = v(u1ip) - v(u1in)
let half_supply = v(vdd)[length(v(vdd)) - 1]/2

* Measured transfer: the P2 pulse of the twenty-first clock
let p2_rise = -1
let p2_fall = -1
meas tran p2_rise when v(p2)=$&half_supply rise=1 from=1270n
meas tran p2_fall when v(p2)=$&half_supply fall=1 from=1290n

* Final value just before P2 falls, error band 0.2% of it
let settle_ns = 1000
let final = 0
let start = 0
let settled_at = -1
if p2_fall > p2_rise
  let final_time = p2_fall - 0.3e-9
  meas tran final find output at=$&final_time
  meas tran start find output at=$&p2_rise
  let deviation = abs(output - final)/(0.002*abs(final))
  meas tran settled_at when deviation=1 fall=last from=$&p2_rise to=$&final_time
end
if settled_at > p2_rise
  let settle_ns = (settled_at - p2_rise)*1e9
end
let final_mv = final*1e3
let step_mv = (final - start)*1e3

* References just before the measured transfer and the one before it
* (samples 5 and 4), against their level at the same phase over the four
* clocks before that, up to the first transfer of the test pattern (samples
* 0 to 3)
let reference_error_mv = 1000
if p2_rise > 0
  let sample = 0
  let vcmi_samples = vector(6)
  let vrefh_samples = vector(6)
  let index = 0
  while index < 6
    let instant = p2_rise - 1e-9 + (index - 5)*62.5e-9
    meas tran sample find v(vcmi) at=$&instant
    let vcmi_samples[index] = sample
    meas tran sample find v(vrefh) at=$&instant
    let vrefh_samples[index] = sample
    let index = index + 1
  end
  let vcmi_level = mean(vcmi_samples[0,3])
  let vrefh_level = mean(vrefh_samples[0,3])
  let errors = vector(4)
  let errors[0] = abs(vcmi_samples[4] - vcmi_level)
  let errors[1] = abs(vcmi_samples[5] - vcmi_level)
  let errors[2] = abs(vrefh_samples[4] - vrefh_level)
  let errors[3] = abs(vrefh_samples[5] - vrefh_level)
  let reference_error_mv = vecmax(errors)*1e3
end

echo settle_ns = $&settle_ns
echo reference_error_mv = $&reference_error_mv
echo final_mv = $&final_mv
echo step_mv = $&step_mv
.endc

.end
