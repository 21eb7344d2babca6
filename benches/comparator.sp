comparator decision time and offset
* Inputs sit at VCMC (0.35 V from the bias block). CLK is high for 7 ns a
* clock, as NOR(P1E, P1B) is at the top level.
.param vcm=0.35 od=1m offset=0
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 24n 0.35n 0.35n 7n 62.5n)
vinp inp 0 pulse({vcm+offset/2-od/2} {vcm+offset/2+od/2} 0 0.2n 0.2n 62.3n 125n)
vinn inn 0 pulse({vcm-offset/2+od/2} {vcm-offset/2-od/2} 0 0.2n 0.2n 62.3n 125n)
vrefp refp 0 {vcm}
vrefn refn 0 {vcm}
xdut inp inn refp refn clk out vdd 0 comparator
* rotation logic input and wiring, estimated
cout out 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(out)

* decision time at 1 mV, both directions
tran 5p 200n
let half_vdd = v(vdd)[0] / 2
set half = "$&half_vdd"
* a failed measure keeps the value it had
let fall_delay = -1
let rise_delay = -1
meas tran fall_delay trig v(clk) val=$half rise=2 targ v(out) val=$half fall=1 td=80n
meas tran rise_delay trig v(clk) val=$half rise=3 targ v(out) val=$half rise=1 td=140n
let decision_vec = 1000
if fall_delay > 0 and rise_delay > 0
  let decision_vec = 1e9 * max(fall_delay, rise_delay)
end
set decision = "$&decision_vec"

* offset by bisection on a static input
* Each step reads OUT after one evaluation. The range is off centre so that no
* step lands on an exact tie, which a sample without mismatch would hit.
alterparam od=0
set low = -0.0203
set high = 0.0197
repeat 13
  let middle_vec = ($low + $high) / 2
  set middle = "$&middle_vec"
  alterparam offset = $middle
  reset
  tran 5p 40n
  let last = v(out)[length(v(out)) - 1]
  if last > $half
    set high = $middle
  else
    set low = $middle
  end
end
let offset_vec = 1e3 * ($low + $high) / 2
if abs(offset_vec) > 19.9
  let offset_vec = 1000
end

echo "decision_ns = $decision"
echo "offset_mv = $&offset_vec"
.endc
.end
