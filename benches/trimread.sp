DAC2 trim read through the first I integrator

* Supply, reference and enable ramp up over 10 ns, as in the settling bench
vsupply vdd 0 pwl(0 0 10n {vdd})
vreference vref_source 0 pwl(0 0 10n {vref})
rreference vref_source vref 10
venable en 0 pwl(0 0 10n {vdd})

* bias block: OTA references, VCMI and VREFH
xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias

* 16 MHz clock through 100 ohm
vclock clk_source 0 pulse(0 {vdd} 0 0.3n 0.3n 30.95n 62.5n)
rclock clk_source clk 100
xclock clk p1 p1b p1d p1db p1e p1eb p1ed p1edb p2 p2b p2d p2db cmpb vdd 0 clockgen

* Enable, swap, selects and trim pins are written by the control block.
* Every select of both DACs is on one node, so the DACs read code 7 or 0.
venb enb 0 pwl(0 {vdd})
vswap swap 0 pwl(0 0)
vsel sel 0 pwl(0 0)
vtrim0 trim0 0 pwl(0 0)
vtrim1 trim1 0 pwl(0 0)
vtrim2 trim2 0 pwl(0 0)
vtrim3 trim3 0 pwl(0 0)
vtrim4 trim4 0 pwl(0 0)
vtrim5 trim5 0 pwl(0 0)

* Inputs at VREF through 500 ohm
vinput input_source 0 {vref}
rxp input_source xip 500
rxn input_source xin 500
rqp input_source xqp 500
rqn input_source xqn 500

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
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ s1ip s1in s1qp s1qn swap p1 p2 p2d vref vrefh vcmi vdd 0 dac_switches

* DAC2 gain trim
xtrim d2tp d2tn d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n
+ trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b vrefh vcmi vdd 0 trim

* First stage, Q path: supplies the cross charge and takes the DAC not in I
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

* Trapezoidal integration at reltol=2e-4 and the default 10 fC charge floor.
* At tt its four steps read within 0.0005 % and its reach within 0.0001 % of
* a run with gear integration and a 1 fC floor, at under half the iterations;
* reltol=1e-3 moved single steps by up to 0.002 % (design notes).
.option method=trap reltol=2e-4 klu
.csparam supply={vdd}

.control
set num_threads=1
save v(u1ip) v(u1in) v(p2)

* Trim codes: 0, +31 and -31 for the reach, and both neighbours of the
* steps at zero and at the carry into bit 4 on either side. Each step is read
* directly. Weights of single-bit codes, added up, missed the readings of +31
* and -31 by 0.008 % at tt and 0.018 % at slow, 85 C.
compose trim_codes values 0 31 (-31) 1 (-1) 15 16 (-15) (-16)
compose step_lower values (-1) 0 15 (-16)
compose step_upper values 0 1 16 (-15)
let code_count = length(trim_codes)

* Reading table: a pair that is not used, DAC1 at trim code 0, then DAC2 at
* each trim code, each at DAC code 7 and then 0. Every used reading thus
* follows one of the opposite sign, whatever trace of it the discharge leaves.
* Read first, DAC1 came out 0.14 % (slow, -40 C) under the DAC2 readings of
* code 0 that followed.
let lead = 2
let reading_count = lead + 2 + 2*code_count
let reading_dac = vector(reading_count)*0 + 2
let reading_high = vector(reading_count)*0
let reading_trim = vector(reading_count)*0
let index = 0
while index < lead + 2
  let reading_dac[index] = 1
  let reading_high[index] = 1 - index + 2*floor(index/2)
  let index = index + 1
end
let index = 0
while index < code_count
  let reading_high[lead + 2 + 2*index] = 1
  let reading_trim[lead + 2 + 2*index] = trim_codes[index]
  let reading_trim[lead + 3 + 2*index] = trim_codes[index]
  let index = index + 1
end

* Schedule
* Reading n takes clock 20 + 2n, so DAC1 is read from 1.5 us, when VCMI
* has settled at slow, -40 C. Its controls change 13 ns into the clock
* before, with the integrators held, and ENB falls 27 ns into its own clock,
* inside P1 (8 to about 37 ns). The output is read just before P2 falls,
* 7.5 ns into the next clock, and ENB rises again at 12 ns there. With one
* clock a reading, which leaves 15 ns to discharge, the readings at slow,
* 85 C kept a trace of the one before (code 0 read 1.1 % apart from DAC1).
* With the first reading at clock 12, the steps at zero at slow, -40 C moved
* by up to 0.0016 % from those read from clock 20.
let period = 62.5e-9
let first_clock = 20
let spacing = 2
let reading_clock = first_clock + spacing*vector(reading_count)
let change_time = (reading_clock - spacing + 1)*period + 13e-9
let tstop = (reading_clock[reading_count - 1] + 2)*period

* pin levels of each reading
let level_swap = (reading_dac - 1)*supply
let level_sel = reading_high*supply
let magnitude = abs(reading_trim)
let level_trim5 = (reading_trim lt 0)*supply
let weight = 1
foreach bit 0 1 2 3 4
  let level_trim$bit = (floor(magnitude/weight) - 2*floor(magnitude/(2*weight)))*supply
  let weight = 2*weight
end

* PWL of each pin, 0.1 ns edges at the change times
foreach pin swap sel trim0 trim1 trim2 trim3 trim4 trim5
  let levels = level_$pin
  let wave = vector(2 + 4*reading_count)
  let wave[0] = 0
  let wave[1] = levels[0]
  let previous = levels[0]
  let index = 0
  while index < reading_count
    let wave[2 + 4*index] = change_time[index]
    let wave[3 + 4*index] = previous
    let wave[4 + 4*index] = change_time[index] + 0.1e-9
    let wave[5 + 4*index] = levels[index]
    let previous = levels[index]
    let index = index + 1
  end
  let wave_$pin = wave
end
alter @vswap[pwl] = wave_swap
alter @vsel[pwl] = wave_sel
alter @vtrim0[pwl] = wave_trim0
alter @vtrim1[pwl] = wave_trim1
alter @vtrim2[pwl] = wave_trim2
alter @vtrim3[pwl] = wave_trim3
alter @vtrim4[pwl] = wave_trim4
alter @vtrim5[pwl] = wave_trim5

* ENB: low from 27 ns into each reading clock to 12 ns into the next
let wave = vector(2 + 8*reading_count)
let wave[0] = 0
let wave[1] = supply
let index = 0
while index < reading_count
  let release = reading_clock[index]*period + 27e-9
  let hold = (reading_clock[index] + 1)*period + 12e-9
  let wave[2 + 8*index] = release
  let wave[3 + 8*index] = supply
  let wave[4 + 8*index] = release + 0.1e-9
  let wave[5 + 8*index] = 0
  let wave[6 + 8*index] = hold
  let wave[7 + 8*index] = 0
  let wave[8 + 8*index] = hold + 0.1e-9
  let wave[9 + 8*index] = supply
  let index = index + 1
end
alter @venb[pwl] = wave

tran 0.1n $&tstop 0 0.5n uic
rusage totiter tranpoints trantime

let output = v(u1ip) - v(u1in)
let half_supply = supply/2

* Output 0.3 ns before P2 falls at VDD/2, and 1 ns before that
* The transfer switches open during the falling edge and kick the output by
* some millivolts, so a reading on the edge itself moves with the time step.
* One nanosecond after the edge P1 has already begun to load the output.
let reading_end = vector(reading_count)*0
let reading_early = vector(reading_count)*0
let failed = 0
let index = 0
while index < reading_count
  let p2_fall = -1
  let sample = 0
  let window = (reading_clock[index] + 1)*period - 10e-9
  meas tran p2_fall when v(p2)=$&half_supply fall=1 from=$&window
  if p2_fall < window
    let failed = 1
    break
  end
  let instant = p2_fall - 0.3e-9
  meas tran sample find output at=$&instant
  let reading_end[index] = sample
  let instant = p2_fall - 1.3e-9
  meas tran sample find output at=$&instant
  let reading_early[index] = sample
  let index = index + 1
end

* Gains as code 7 less code 0, so that the input, the offsets and the cross
* charge from Q drop out, and the error of DAC2 against DAC1 in %
let gain_1 = 1
let error = vector(code_count)*0
let error_early = vector(code_count)*0
if failed = 0
  let gain_1 = reading_end[lead] - reading_end[lead + 1]
  let gain_1_early = reading_early[lead] - reading_early[lead + 1]
  if abs(gain_1) < 0.1
    let failed = 1
  end
end
if failed = 0
  let index = 0
  while index < code_count
    let gain_2 = reading_end[lead + 2 + 2*index] - reading_end[lead + 3 + 2*index]
    let error[index] = 100*(gain_2/gain_1 - 1)
    let gain_2 = reading_early[lead + 2 + 2*index] - reading_early[lead + 3 + 2*index]
    let error_early[index] = 100*(gain_2/gain_1_early - 1)
    let index = index + 1
  end
end

* Steps between the code pairs, and the reach from code 0 to +31 and -31
let step_count = length(step_lower)
let steps = vector(step_count)*0
let index = 0
while index < step_count
  let lower = 0
  let upper = 0
  let place = 0
  while place < code_count
    if trim_codes[place] = step_lower[index]
      let lower = error[place]
    end
    if trim_codes[place] = step_upper[index]
      let upper = error[place]
    end
    let place = place + 1
  end
  let steps[index] = upper - lower
  let index = index + 1
end
let trim_step_pct = vecmax(abs(steps))
let reach_plus = error[1] - error[0]
let reach_minus = error[0] - error[2]
let trim_range_pct = reach_plus
if reach_minus < reach_plus
  let trim_range_pct = reach_minus
end
let average_step_pct = (error[1] - error[2])/62

* largest move of any code's error over the last nanosecond of P2
let settle_pct = vecmax(abs(error - error_early))

* A run that read nothing prints a failing step and reach
if failed = 1
  echo "trim_step_pct = 100"
  echo "trim_range_pct = 0"
else
  let dac1_gain_v = gain_1
  let dac2_gain_v = reading_end[lead + 2] - reading_end[lead + 3]
  let error_0_pct = error[0]
  let error_plus_pct = error[1]
  let error_minus_pct = error[2]
  echo "dac1_gain_v = $&dac1_gain_v"
  echo "dac2_gain_v = $&dac2_gain_v"
  echo "error_0_pct = $&error_0_pct"
  echo "error_plus_pct = $&error_plus_pct"
  echo "error_minus_pct = $&error_minus_pct"
  echo "trim_step_pct = $&trim_step_pct"
  echo "trim_range_pct = $&trim_range_pct"
  echo "average_step_pct = $&average_step_pct"
  echo "settle_pct = $&settle_pct"
  let index = 0
  while index < code_count
    let code = trim_codes[index]
    let value = error[index]
    echo "code $&code: error $&value %"
    let index = index + 1
  end
  let index = 0
  while index < step_count
    let lower = step_lower[index]
    let upper = step_upper[index]
    let value = steps[index]
    echo "step $&lower to $&upper: $&value %"
    let index = index + 1
  end
end
.endc

.end
