comparator offset and decision time from the adder's sum nodes

* supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
venable en 0 {vdd}
xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias
xload1i ib1i ib1i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload1q ib1q ib1q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2i ib2i ib2i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2q ib2q ib2q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* phases, 62.5 ns clock starting in P2
* P2 resets the sum nodes until 30.5 ns and the X plates step at 32 ns (P1ED).
* The comparator evaluates from 53.5 ns (P1E falling) to 60.5 ns (P1 falling),
* and the plates return to VREF after P2 has risen again.
vphase2 phase2_source 0 pulse({vdd} 0 30.5n 0.2n 0.2n 31n 62.5n)
rphase2 phase2_source phase2 50
vevaluate evaluate_source 0 pulse(0 {vdd} 53.5n 0.2n 0.2n 6.8n 62.5n)
revaluate evaluate_source evaluate 50
vunit unit 0 pulse(0 1 32n 0.3n 0.3n 29.8n 62.5n)

* comparator clock
* One fourteenth of the clock generator's CMPB inverter and of its wiring, so
* that the edge is the one that fourteen comparators see.
xclockn clkb evaluate 0 0 sg13_lv_nmos w=0.29u l=0.13u as=0.1p ad=0.1p ps=1.27u pd=1.27u
xclockp clkb evaluate vdd vdd sg13_lv_pmos w=0.71u l=0.13u as=0.24p ad=0.24p ps=2.1u pd=2.1u
cwire_clkb clkb 0 7f

* X plate drive
* The differential step is center + delta * sign. The offset search moves
* center, and the decision run adds delta with the sign of each clock.
vcenter center 0 0
vdelta delta 0 0
vsign sign 0 pwl(0 -1 63n -1 63.1n 1 125.5n 1 125.6n -1)
bplatep plate_p_source 0 v = {vref} + 0.5 * (v(center) + v(delta) * v(sign)) * v(unit)
bplaten plate_n_source 0 v = {vref} - 0.5 * (v(center) + v(delta) * v(sign)) * v(unit)
rplatep plate_p_source plate_p 2k
rplaten plate_n_source plate_n 2k

* sum nodes as in the adder
* Only the X unit moves. The A, B and threshold plates hold their levels, as
* they do for the middle comparator.
vhold hold 0 {vref}
vthreshold threshold 0 {vref/2}
xunitxp sum_p plate_p cap_cmim w=5.77u l=5.77u
xunita1p sum_p hold cap_cmim w=5.77u l=5.77u
xunita2p sum_p hold cap_cmim w=5.77u l=5.77u
xunitbp sum_p hold cap_cmim w=5.77u l=5.77u
xunittp sum_p threshold cap_cmim w=4.05u l=4.05u
xresetp sum_p phase2 vcmc 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_sum_p sum_p 0 5f
xunitxn sum_n plate_n cap_cmim w=5.77u l=5.77u
xunita1n sum_n hold cap_cmim w=5.77u l=5.77u
xunita2n sum_n hold cap_cmim w=5.77u l=5.77u
xunitbn sum_n hold cap_cmim w=5.77u l=5.77u
xunittn sum_n threshold cap_cmim w=4.05u l=4.05u
xresetn sum_n phase2 vcmc 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_sum_n sum_n 0 5f
bcommon sum_common 0 v = (v(sum_p) + v(sum_n)) / 2
bdifference sum_difference 0 v = v(sum_p) - v(sum_n)

xdut sum_p sum_n clkb out vdd 0 comparator

* rotation logic input and wiring
xlogicn logic_in out 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xlogicp logic_in out vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
cwire_out out 0 5f

* A bisection step a few uV from the trip point decides near metastability,
* and with the default charge floor such a step can stop with "timestep too
* small". With 1 fC every sample runs, and in five runs repeated with
* 0.1 fC no offset moved by more than 0.0003 LSB.
.option chgtol=1e-15

.control
set num_threads=1
save v(out) v(clkb) v(sum_common) v(sum_difference) v(vdd) v(vref)

* adder gain from two plate steps of opposite sign
alter vcenter dc = 0.05
tran 0.1n 61n
let half_vector = v(vdd)[0] / 2
set half = "$&half_vector"
let lsb_vector = 2 * v(vref)[0] / 7
set lsb = "$&lsb_vector"
let difference_plus = 0
meas tran difference_plus find v(sum_difference) at=53n
set plus = "$&difference_plus"
alter vcenter dc = -0.05
tran 0.1n 61n
let difference_minus = 0
meas tran difference_minus find v(sum_difference) at=53n
let gain_vector = 0
if ($plus > 0) and (difference_minus < 0)
  let gain_vector = ($plus - difference_minus) / 0.1
end
set gain = "$&gain_vector"

* offset by bisection on the plate step
* Each trial is one clock from rest, read at the end of evaluation. The search
* spans +-100 mV at the plates, about +-16 mV at the comparator, and is off
* centre so that no trial lands on an exact tie. A search that runs into an
* end gives 1000.
set low = -0.1001
set high = 0.0999
repeat 14
  let middle_vector = ($low + $high) / 2
  set middle = "$&middle_vector"
  alter vcenter dc = $middle
  tran 0.1n 61n
  let level = -1
  meas tran level find v(out) at=60.3n
  if level > $half
    set high = $middle
  else
    set low = $middle
  end
end
let trip_vector = ($low + $high) / 2
set trip = "$&trip_vector"
let offset_vector = 1000
let offset_lsb_vector = 1000
if (abs(trip_vector) < 0.099) and ($gain > 0)
  let offset_vector = 1e3 * trip_vector * $gain
  let offset_lsb_vector = trip_vector / $lsb
end
set offset = "$&offset_vector"
set offset_lsb = "$&offset_lsb_vector"

* decision at 1 mV beyond the offset: low, high, low
let delta_vector = 0.02
if $gain > 0
  let delta_vector = 1e-3 / $gain
end
alter vcenter dc = $trip
alter vdelta dc = $&delta_vector
tran 0.05n 186n
let first = -1
let second = -1
let third = -1
let rise_delay = -1
let fall_delay = -1
meas tran first find v(out) at=60.3n
meas tran second find v(out) at=122.8n
meas tran third find v(out) at=185.3n
meas tran rise_delay trig v(clkb) val=$half td=110n fall=1 targ v(out) val=$half td=110n rise=1
meas tran fall_delay trig v(clkb) val=$half td=172n fall=1 targ v(out) val=$half td=172n fall=1
let decision_vector = 1000
if ($gain > 0) and (first < $half) and (second > $half) and (third < $half) and (rise_delay > 0) and (fall_delay > 0)
  let decision_vector = 1e9 * max(rise_delay, fall_delay)
end

* kickback onto the floating sum nodes while deciding high
let common_before = 0
let common_high = 1
let common_low = -1
let difference_before = 0
let difference_high = 1
let difference_low = -1
meas tran common_before find v(sum_common) at=115.5n
meas tran common_high max v(sum_common) from=115.5n to=123n
meas tran common_low min v(sum_common) from=115.5n to=123n
meas tran difference_before find v(sum_difference) at=115.5n
meas tran difference_high max v(sum_difference) from=115.5n to=123n
meas tran difference_low min v(sum_difference) from=115.5n to=123n
let kickback_common = 1e3 * max(common_high - common_before, common_before - common_low)
let kickback_difference = 1e3 * max(difference_high - difference_before, difference_before - difference_low)

echo "gain_g = $gain"
echo "offset_mv = $offset"
echo "offset_lsb = $offset_lsb"
echo "decision_ns = $&decision_vector"
echo "kickback_common_mv = $&kickback_common"
echo "kickback_diff_mv = $&kickback_difference"
.endc
.end
