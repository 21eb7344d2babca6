Model parameters: charge of each DAC unit pair, the trim step and the input branch

.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0

* supplies and references
* VREFH and VCMI stand in for the bias block, as in the dacmatch bench.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vrefh vrefh 0 {vref/2}
vcmi vcmi 0 {vref/2}

* top-plate charge on ideal 1 pF integrators (1 V is 1 pC)
vt1p top1p 0 {vref/2}
fq1p 0 q1p vt1p 1
cq1p q1p 0 1p
vt1n top1n 0 {vref/2}
fq1n 0 q1n vt1n 1
cq1n q1n 0 1p
vt2p top2p 0 {vref/2}
fq2p 0 q2p vt2p 1
cq2p q2p 0 1p
vt2n top2n 0 {vref/2}
fq2n 0 q2n vt2n 1
cq2n q2n 0 1p

vti_p sum_ip 0 {vref/2}
fqi_p 0 qi_p vti_p 1
cqi_p qi_p 0 1p
vti_n sum_in 0 {vref/2}
fqi_n 0 qi_n vti_n 1
cqi_n qi_n 0 1p

* phases of a 40 ns cycle
vp1 p1 0 pulse({vdd} 0 17n 0.1n 0.1n 23.8n 40n)
vp1b p1b 0 pulse(0 {vdd} 17n 0.1n 0.1n 23.8n 40n)
vp2d p2d 0 pulse(0 {vdd} 19n 0.1n 0.1n 17.8n 40n)
vp2db p2db 0 pulse({vdd} 0 19n 0.1n 0.1n 17.8n 40n)
vp1ed p1ed 0 pulse({vdd} 0 17.5n 0.1n 0.1n 23.3n 40n)
vp1edb p1edb 0 pulse(0 {vdd} 17.5n 0.1n 0.1n 23.3n 40n)

* selects: no unit in cycle 0, all in cycle 1, unit k alone in cycle k + 2
vsel0 sel0 0 pwl(0 0 40n 0 40.1n {vdd} 120n {vdd} 120.1n 0)
vsel1 sel1 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
vsel2 sel2 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0)
vsel3 sel3 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0)
vsel4 sel4 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0)
vsel5 sel5 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 280n 0 280.1n {vdd} 320n {vdd} 320.1n 0)
vsel6 sel6 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 320n 0 320.1n {vdd})

* trim pins
vtrim0 trim0 0 {tb0*vdd}
vtrim1 trim1 0 {tb1*vdd}
vtrim2 trim2 0 {tb2*vdd}
vtrim3 trim3 0 {tb3*vdd}
vtrim4 trim4 0 {tb4*vdd}
vtrim5 trim5 0 {tb5*vdd}

* core with its OTA idle
xcore vcmi vcmi outp outn ibias p1 p1b p2d p2db vref vdd 0 top1p top1n top2p top2n
+ b1p0 b1p1 b1p2 b1p3 b1p4 b1p5 b1p6 b1n0 b1n1 b1n2 b1n3 b1n4 b1n5 b1n6
+ b2p0 b2p1 b2p2 b2p3 b2p4 b2p5 b2p6 b2n0 b2n1 b2n2 b2n3 b2n4 b2n5 b2n6 integrator_core
iota_sink ibias 0 10u

* rails and unit switches
xrails raila railb p2d vref vrefh vdd 0 dac_rails
xd1_0 b1p0 b1n0 sel0 raila railb vdd 0 dac_unit
xd1_1 b1p1 b1n1 sel1 raila railb vdd 0 dac_unit
xd1_2 b1p2 b1n2 sel2 raila railb vdd 0 dac_unit
xd1_3 b1p3 b1n3 sel3 raila railb vdd 0 dac_unit
xd1_4 b1p4 b1n4 sel4 raila railb vdd 0 dac_unit
xd1_5 b1p5 b1n5 sel5 raila railb vdd 0 dac_unit
xd1_6 b1p6 b1n6 sel6 raila railb vdd 0 dac_unit
xd2_0 b2p0 b2n0 sel0 raila railb vdd 0 dac_unit
xd2_1 b2p1 b2n1 sel1 raila railb vdd 0 dac_unit
xd2_2 b2p2 b2n2 sel2 raila railb vdd 0 dac_unit
xd2_3 b2p3 b2n3 sel3 raila railb vdd 0 dac_unit
xd2_4 b2p4 b2n4 sel4 raila railb vdd 0 dac_unit
xd2_5 b2p5 b2n5 sel5 raila railb vdd 0 dac_unit
xd2_6 b2p6 b2n6 sel6 raila railb vdd 0 dac_unit
xtrim top2p top2n b2p0 b2p1 b2p2 b2p3 b2p4 b2p5 b2p6 b2n0 b2n1 b2n2 b2n3 b2n4 b2n5 b2n6
+ trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b vrefh vcmi vdd 0 trim

* first-stage input branch, a steady half-scale input (0.3 V) from 500 ohm
vinp inp_source 0 {vref + 0.15}
vinn inn_source 0 {vref - 0.15}
rinp inp_source inp 500
rinn inn_source inn 500
xin1p inp b1p p1ed p1edb vdd 0 bootstrap_switch
xin1n inn b1n p1ed p1edb vdd 0 bootstrap_switch
xint1 b1p b1n vref vref vref vref sum_ip sum_in p1 p1 p1b p1 p1b p2d p2db p2d p2db 0 vcmi vdd 0
+ integrator stage=1

.control
set num_threads=1
save q1p q1n q2p q2n qi_p qi_n

* Differential charge over P2 of cycle c, each DAC
* No DC operating point of the rails and trim converges, so every run starts
* from zero and the first P1 sets every node.
tran 0.5n 360n uic
let charge_1 = v(q1p) - v(q1n)
let charge_2 = v(q2p) - v(q2n)
let delta_1 = vector(9)
let delta_2 = vector(9)
let cycle = 0
while cycle < 9
  let start_time = 18n + 40n*cycle
  let end_time = 36.5n + 40n*cycle
  let a1 = 1e30
  let b1 = 1e30
  let a2 = 1e30
  let b2 = 1e30
  meas tran a1 find charge_1 at=$&start_time
  meas tran b1 find charge_1 at=$&end_time
  meas tran a2 find charge_2 at=$&start_time
  meas tran b2 find charge_2 at=$&end_time
  let delta_1[cycle] = b1 - a1
  let delta_2[cycle] = b2 - a2
  let cycle = cycle + 1
end

* unit pair k against the empty code
let unit = 0
while unit < 7
  let g1 = delta_1[unit + 2] - delta_1[0]
  let g2 = delta_2[unit + 2] - delta_2[0]
  echo "dac1_unit$&unit = $&g1"
  echo "dac2_unit$&unit = $&g2"
  let unit = unit + 1
end
let full_1 = delta_1[1] - delta_1[0]
let full_2 = delta_2[1] - delta_2[0]
echo "dac1_full = $&full_1"
echo "dac2_full = $&full_2"

* input branch over the P2 of cycle 4
let charge_input = v(qi_p) - v(qi_n)
let a3 = 1e30
let b3 = 1e30
meas tran a3 find charge_input at=178n
meas tran b3 find charge_input at=196.5n
let input_half_scale = b3 - a3
echo "input_half_scale = $&input_half_scale"

* DAC2 at trim codes +31 and -31, empty and full in its first two cycles
alterparam tb0 = 1
alterparam tb1 = 1
alterparam tb2 = 1
alterparam tb3 = 1
alterparam tb4 = 1
reset
tran 0.5n 80n uic
let charge_2 = v(q2p) - v(q2n)
let a2 = 1e30
let b2 = 1e30
let c2 = 1e30
let d2 = 1e30
meas tran a2 find charge_2 at=18n
meas tran b2 find charge_2 at=36.5n
meas tran c2 find charge_2 at=58n
meas tran d2 find charge_2 at=76.5n
let plus_2 = (d2 - c2) - (b2 - a2)
echo "dac2_full_plus = $&plus_2"

alterparam tb5 = 1
reset
tran 0.5n 80n uic
let charge_2 = v(q2p) - v(q2n)
let a2 = 1e30
let b2 = 1e30
let c2 = 1e30
let d2 = 1e30
meas tran a2 find charge_2 at=18n
meas tran b2 find charge_2 at=36.5n
meas tran c2 find charge_2 at=58n
meas tran d2 find charge_2 at=76.5n
let minus_2 = (d2 - c2) - (b2 - a2)
echo "dac2_full_minus = $&minus_2"
.endc

.end
