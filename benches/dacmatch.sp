dacmatch: DAC1 and DAC2 gain with the trim on DAC2

.include ../spice/dac_unit.spice
.include ../spice/dac_switches.spice
.include ../spice/integrator_core.spice
.include ../spice/ota.spice
.include ../spice/trim.spice

.param vref=0.6 sweep=0
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0

* supplies and references
* VREFH and VCMI stand in for the bias block. The differential charge of a
* DAC does not depend on either.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vrefh vrefh 0 {vref/2}
vcmi vcmi 0 {vref/2}
vsweep sweepflag 0 {sweep}

* Instrument: the top plates sit on sources at VCMI, a virtual ground. Each
* source current is integrated on an ideal 1 pF (1 V is 1 pC) with the
* simulator's own integration formula, so that the charge balance is exact
* whatever the time step.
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

* phases of a 40 ns cycle in place of the clock generator
vp1 p1 0 pulse({vdd} 0 17n 0.1n 0.1n 23.8n 40n)
vp1b p1b 0 pulse(0 {vdd} 17n 0.1n 0.1n 23.8n 40n)
vp2d p2d 0 pulse(0 {vdd} 19n 0.1n 0.1n 17.8n 40n)
vp2db p2db 0 pulse({vdd} 0 19n 0.1n 0.1n 17.8n 40n)

* code 0 in the first cycle, code 7 in the second
vsel sel 0 pwl(0 0 40n 0 40.1n {vdd})

* trim pins
vtrim0 trim0 0 {tb0*vdd}
vtrim1 trim1 0 {tb1*vdd}
vtrim2 trim2 0 {tb2*vdd}
vtrim3 trim3 0 {tb3*vdd}
vtrim4 trim4 0 {tb4*vdd}
vtrim5 trim5 0 {tb5*vdd}

* The core's OTA runs idle, its summing nodes held at VCMI.
xcore vcmi vcmi outp outn ibias p1 p1b p2d p2db vref vdd 0 top1p top1n top2p top2n
+ b1p0 b1p1 b1p2 b1p3 b1p4 b1p5 b1p6 b1n0 b1n1 b1n2 b1n3 b1n4 b1n5 b1n6
+ b2p0 b2p1 b2p2 b2p3 b2p4 b2p5 b2p6 b2n0 b2n1 b2n2 b2n3 b2n4 b2n5 b2n6 integrator_core
iota_sink ibias 0 10u

* bottom-plate rails, shared by both DACs
xrails raila railb p2d vref vrefh vdd 0 dac_rails

* DAC1
xd1_0 b1p0 b1n0 sel raila railb vdd 0 dac_unit
xd1_1 b1p1 b1n1 sel raila railb vdd 0 dac_unit
xd1_2 b1p2 b1n2 sel raila railb vdd 0 dac_unit
xd1_3 b1p3 b1n3 sel raila railb vdd 0 dac_unit
xd1_4 b1p4 b1n4 sel raila railb vdd 0 dac_unit
xd1_5 b1p5 b1n5 sel raila railb vdd 0 dac_unit
xd1_6 b1p6 b1n6 sel raila railb vdd 0 dac_unit

* DAC2 with its trim
xd2_0 b2p0 b2n0 sel raila railb vdd 0 dac_unit
xd2_1 b2p1 b2n1 sel raila railb vdd 0 dac_unit
xd2_2 b2p2 b2n2 sel raila railb vdd 0 dac_unit
xd2_3 b2p3 b2n3 sel raila railb vdd 0 dac_unit
xd2_4 b2p4 b2n4 sel raila railb vdd 0 dac_unit
xd2_5 b2p5 b2n5 sel raila railb vdd 0 dac_unit
xd2_6 b2p6 b2n6 sel raila railb vdd 0 dac_unit
xtrim top2p top2n b2p0 b2p1 b2p2 b2p3 b2p4 b2p5 b2p6 b2n0 b2n1 b2n2 b2n3 b2n4 b2n5 b2n6
+ trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b vrefh vcmi vdd 0 trim

.control
set num_threads=1
save q1p q1n q2p q2n sweepflag

* The trim code is signed: T5 high and a magnitude for negative codes. Each
* pass measures one code. Mode 0 searches from code 0, mode 1 sweeps every
* code from -31 to 31 (with sweep=1), and mode 2 ends.
set mode = 0
set code = 0
set step = 0.0377
set measured = 0
set best_code = 0
set best_error = 1e9
set last_error = 0
set last_code = 0
set error_0 = 0
set error_plus = 0
set error_minus = 0
set largest_step = 0
set sweep = 0
set gain_1 = 0
set gain_2 = 0
set failed = 0

while $mode < 2
  * trim pins of the code
  let magnitude = abs($code)
  let b4 = floor(magnitude/16)
  let rest = magnitude - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let b5 = 0
  if $code < 0
    let b5 = 1
  end
  alterparam tb0 = $&b0
  alterparam tb1 = $&b1
  alterparam tb2 = $&b2
  alterparam tb3 = $&b3
  alterparam tb4 = $&b4
  alterparam tb5 = $&b5
  reset

  * Charge of each DAC over P2, code 0 then code 7. The run starts from
  * zero (uic), since no DC operating point of the rails and trim converges,
  * and every node is set in the first P1, 17 ns before the first charge.
  tran 0.5n 80n uic
  let charge_1 = v(q1p) - v(q1n)
  let charge_2 = v(q2p) - v(q2n)
  let start_10 = 1e30
  let end_10 = 1e30
  let start_17 = 1e30
  let end_17 = 1e30
  let start_20 = 1e30
  let end_20 = 1e30
  let start_27 = 1e30
  let end_27 = 1e30
  meas tran start_10 find charge_1 at=18n
  meas tran end_10 find charge_1 at=36.5n
  meas tran start_17 find charge_1 at=58n
  meas tran end_17 find charge_1 at=76.5n
  meas tran start_20 find charge_2 at=18n
  meas tran end_20 find charge_2 at=36.5n
  meas tran start_27 find charge_2 at=58n
  meas tran end_27 find charge_2 at=76.5n
  let g1 = (end_17 - start_17) - (end_10 - start_10)
  let g2 = (end_27 - start_27) - (end_20 - start_20)
  if abs(g1) > 1e3 | abs(g2) > 1e3 | g1 < 0.1
    set failed = 1
    break
  end
  let error = 100*(g2/g1 - 1)
  let error_abs = abs(error)

  * bookkeeping
  if $measured = 0
    let sweep_flag = v(sweepflag)[0]
    set gain_1 = "$&g1"
    set gain_2 = "$&g2"
    set error_0 = "$&error"
    set sweep = "$&sweep_flag"
  end
  let measured = $measured + 1
  set measured = "$&measured"
  if error_abs < $best_error
    set best_error = "$&error_abs"
    set best_code = $code
  end
  if $code = 31
    set error_plus = "$&error"
  end
  if $code = -31
    set error_minus = "$&error"
  end
  if $mode = 1
    if $code > -31
      let rise = abs(error - $last_error)
      if rise > $largest_step
        set largest_step = "$&rise"
      end
    end
  end

  * next code
  if $sweep > 0.5
    set mode = 1
    let next = $code + 1
    if $measured = 1
      let next = -31
    end
    if next > 31
      set mode = 2
    end
  else
    if $measured = 1
      * a jump by the nominal step
      let next = floor(-error/$step + 0.5)
      if abs(next) > 31
        let next = 31*next/abs(next)
      end
      if next = 0
        set mode = 2
      end
    else
      * then sign-sign, one code a pass, until the error changes sign
      * between adjacent codes
      let next = $code - 1
      if error < 0
        let next = $code + 1
      end
      let adjacent = abs($code - $last_code)
      if error*$last_error <= 0 & adjacent = 1 | abs(next) > 31 | $measured > 10
        set mode = 2
      end
    end
  end
  set last_code = $code
  set code = "$&next"
  set last_error = "$&error"
end

* figures, a failing one when a pass measured nothing
if $failed = 1
  echo "gain_mismatch_pct = 100"
else
  let dac1_gain_pc = $gain_1
  let dac2_gain_pc = $gain_2
  let untrimmed_mismatch_pct = abs($error_0)
  let gain_mismatch_pct = $best_error
  let trim_code = $best_code
  let trim_runs = $measured
  echo "dac1_gain_pc = $&dac1_gain_pc"
  echo "dac2_gain_pc = $&dac2_gain_pc"
  echo "untrimmed_mismatch_pct = $&untrimmed_mismatch_pct"
  echo "trim_code = $&trim_code"
  echo "gain_mismatch_pct = $&gain_mismatch_pct"
  echo "trim_runs = $&trim_runs"
  if $sweep > 0.5
    let reach_plus = $error_plus - $error_0
    let reach_minus = $error_0 - $error_minus
    let trim_range_pct = reach_plus
    if reach_minus < reach_plus
      let trim_range_pct = reach_minus
    end
    let trim_step_pct = $largest_step
    echo "trim_step_pct = $&trim_step_pct"
    echo "trim_range_pct = $&trim_range_pct"
  end
end
.endc

.end
