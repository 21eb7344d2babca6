Quantizer trip points: both adders with their fourteen comparators in the loop's timing

* Power-up as in the modulator, 16 warm-up clocks before the first search
vsupply vdd 0 pwl(0 0 10n {vdd})
vreference vref 0 pwl(0 0 10n {vref})
venable en 0 pwl(0 0 10n {vdd})
xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias
xload1i ib1i ib1i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload1q ib1q ib1q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2i ib2i ib2i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2q ib2q ib2q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* 16 MHz clock with 0.3 ns edges through 100 ohm
vclock clk_source 0 pulse(0 {vdd} 5n 0.3n 0.3n 30.95n 62.5n)
rclock clk_source clk 100
xclock clk p1 p1b p1d p1db p1e p1eb p1ed p1edb p2 p2b p2d p2db cmpb vdd 0 clockgen
cwire_p1 p1 0 150f
cwire_p1b p1b 0 150f
cwire_p2 p2 0 150f
cwire_p2b p2b 0 150f
cwire_p1d p1d 0 100f
cwire_p1db p1db 0 100f
cwire_p2d p2d 0 150f
cwire_p2db p2db 0 150f
cwire_p1e p1e 0 100f
cwire_p1eb p1eb 0 100f
cwire_p1ed p1ed 0 60f
cwire_p1edb p1edb 0 60f
cwire_cmpb cmpb 0 100f

* Search
* Each comparator in turn gets nstep clocks. The input starts on the
* comparator's designed threshold and moves against each decision by a step
* that halves every clock, starting at 0.6 LSB, so the search reaches
* +-1.19 LSB and ends within 0.005 LSB. The last clock of each search
* discharges the tracker for the next one. All of it is bench equipment that
* sets the ideal sources behind the 500 ohm pins.
.param nwarm=16 nstep=7 tclock=62.5n first_search=1 last_search=7
.param tstart={nwarm*tclock} twindow={nstep*tclock} lastcount={nstep - 1.5}
.param offset={first_search - 1} span={last_search - first_search}
.param lsb={2/7} first_step={0.6*2/7} half_supply={vdd/2} half_reference={vref/2}
vupdate update 0 pulse(0 1 46n 0.5n 0.5n 11n 62.5n)
bwindow window 0 v = {offset} + (time < {tstart} ? 0 : min(floor((time - {tstart})/{twindow}), {span}))
bclock count 0 v = time < {tstart} ? -1 : floor((time - {tstart})/{tclock}) - (v(window) - {offset})*{nstep}
bcenter center 0 v = (2*(v(window) + 1) - 8)/7
bstep step 0 v = v(count) < 0 ? 0 : {first_step}*pow(0.5, v(count))

* sign of the comparator under search, +1 when it decides above
bsigni signi 0 v = (v(window) < 0.5 ? v(ci1) : v(window) < 1.5 ? v(ci2) : v(window) < 2.5 ? v(ci3)
+ : v(window) < 3.5 ? v(ci4) : v(window) < 4.5 ? v(ci5) : v(window) < 5.5 ? v(ci6) : v(ci7)) > {half_supply} ? 1 : -1
bsignq signq 0 v = (v(window) < 0.5 ? v(cq1) : v(window) < 1.5 ? v(cq2) : v(window) < 2.5 ? v(cq3)
+ : v(window) < 3.5 ? v(cq4) : v(window) < 4.5 ? v(cq5) : v(window) < 5.5 ? v(cq6) : v(cq7)) > {half_supply} ? 1 : -1

* trackers, one volt per full scale
ctracki tracki 0 1p ic=0
ctrackq trackq 0 1p ic=0
btracki 0 tracki i = v(update)*(v(count) < 0 ? 0 : v(count) > {lastcount} ? -1p*v(tracki)/1n : -1p*v(step)*v(signi)/11.5n)
btrackq 0 trackq i = v(update)*(v(count) < 0 ? 0 : v(count) > {lastcount} ? -1p*v(trackq)/1n : -1p*v(step)*v(signq)/11.5n)
bxi xi 0 v = v(center) + v(tracki)
bxq xq 0 v = v(center) + v(trackq)

* mixer outputs, 500 ohm each, common mode 0.6 V, full scale VREF differential
bxip xip_source 0 v = 0.6 + {half_reference}*v(xi)
bxin xin_source 0 v = 0.6 - {half_reference}*v(xi)
bxqp xqp_source 0 v = 0.6 + {half_reference}*v(xq)
bxqn xqn_source 0 v = 0.6 - {half_reference}*v(xq)
rxip xip_source xip 500
rxin xin_source xin 500
rxqp xqp_source xqp 500
rxqn xqn_source xqn 500

* first-stage samplers on the same pins
xsampleip xip bottomip p1ed p1edb vdd 0 bootstrap_switch
xsamplein xin bottomin p1ed p1edb vdd 0 bootstrap_switch
xsampleqp xqp bottomqp p1ed p1edb vdd 0 bootstrap_switch
xsampleqn xqn bottomqn p1ed p1edb vdd 0 bootstrap_switch
xcsip topip bottomip cap_cmim w=26.4u l=26.4u
xcsin topin bottomin cap_cmim w=26.4u l=26.4u
xcsqp topqp bottomqp cap_cmim w=26.4u l=26.4u
xcsqn topqn bottomqn cap_cmim w=26.4u l=26.4u
xtopip topip p1e vcmi 0 sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtopin topin p1e vcmi 0 sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtopqp topqp p1e vcmi 0 sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtopqn topqn p1e vcmi 0 sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xshortin bottomip p2d bottomin 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xshortip bottomip p2db bottomin vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xshortqn bottomqp p2d bottomqn 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xshortqp bottomqp p2db bottomqn vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* integrator outputs at their common mode
* The OTAs hold their outputs in P1; 200 ohm stands for their closed-loop
* output resistance there.
vstate state_source 0 0.6
rstate1ip state_source u1ip 200
rstate1in state_source u1in 200
rstate1qp state_source u1qp 200
rstate1qn state_source u1qn 200
rstate2ip state_source u2ip 200
rstate2in state_source u2in 200
rstate2qp state_source u2qp 200
rstate2qn state_source u2qn 200
cwire_u1ip u1ip 0 30f
cwire_u1in u1in 0 30f
cwire_u1qp u1qp 0 30f
cwire_u1qn u1qn 0 30f
cwire_u2ip u2ip 0 30f
cwire_u2in u2in 0 30f
cwire_u2qp u2qp 0 30f
cwire_u2qn u2qn 0 30f

* quantizers as in the top level
xaddi xip xin u1qn u1qp u2in u2ip
+ add1ip add1in add2ip add2in add3ip add3in add4ip add4in add5ip add5in add6ip add6in add7ip add7in
+ p1ed p1edb p2 p2b vref vcmc vdd 0 adder
xcmpi1 add1ip add1in cmpb ci1 vdd 0 comparator
xcmpi2 add2ip add2in cmpb ci2 vdd 0 comparator
xcmpi3 add3ip add3in cmpb ci3 vdd 0 comparator
xcmpi4 add4ip add4in cmpb ci4 vdd 0 comparator
xcmpi5 add5ip add5in cmpb ci5 vdd 0 comparator
xcmpi6 add6ip add6in cmpb ci6 vdd 0 comparator
xcmpi7 add7ip add7in cmpb ci7 vdd 0 comparator
xaddq xqp xqn u1ip u1in u2qn u2qp
+ add1qp add1qn add2qp add2qn add3qp add3qn add4qp add4qn add5qp add5qn add6qp add6qn add7qp add7qn
+ p1ed p1edb p2 p2b vref vcmc vdd 0 adder
xcmpq1 add1qp add1qn cmpb cq1 vdd 0 comparator
xcmpq2 add2qp add2qn cmpb cq2 vdd 0 comparator
xcmpq3 add3qp add3qn cmpb cq3 vdd 0 comparator
xcmpq4 add4qp add4qn cmpb cq4 vdd 0 comparator
xcmpq5 add5qp add5qn cmpb cq5 vdd 0 comparator
xcmpq6 add6qp add6qn cmpb cq6 vdd 0 comparator
xcmpq7 add7qp add7qn cmpb cq7 vdd 0 comparator

* logic inputs: bridge pin and wiring
cci1 ci1 0 3f
cci2 ci2 0 3f
cci3 ci3 0 3f
cci4 ci4 0 3f
cci5 ci5 0 3f
cci6 ci6 0 3f
cci7 ci7 0 3f
ccq1 cq1 0 3f
ccq2 cq2 0 3f
ccq3 cq3 0 3f
ccq4 cq4 0 3f
ccq5 cq5 0 3f
ccq6 cq6 0 3f
ccq7 cq7 0 3f

.option chgtol=1e-15
.csparam tstop={(nwarm + (last_search - first_search + 1)*nstep)*tclock}
.csparam first_comparator={first_search}
.csparam last_comparator={last_search}
.csparam nwarm={nwarm}
.csparam nstep={nstep}
.csparam lsb={lsb}
.csparam last_step={first_step*pow(0.5, nstep - 1)}

.control
set num_threads=1
save v(vdd) v(xi) v(xq) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(ci7) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(cq7) v(vcmc) v(vcmi) v(vrefh)
tran 1n $&tstop 0 5n uic
rusage totiter tranpoints
wrdata quantizer.txt v(xi) v(xq) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(ci6) v(ci7) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(cq7)

* Each search's last decision is read 40 ns into its last clock. The trip
* point lies half a last step beyond the input of that clock, against the
* decision. A search that ran into its end gives 1000.
let half = v(vdd)[length(v(vdd)) - 1] / 2
let worst = 0
let products = 0
let squares = 0
foreach output ci1 ci2 ci3 ci4 ci5 ci6 ci7 cq1 cq2 cq3 cq4 cq5 cq6 cq7
  strslice path $output 1 1
  strslice number $output 2 1
  let j = $number
  if (j >= first_comparator) and (j <= last_comparator)
    let at_time = (nwarm + (j - first_comparator + 1)*nstep - 1)*62.5e-9 + 40e-9
    let input = 0
    let decision = 0
    meas tran input find v(x$path) at=$&at_time
    meas tran decision find v($output) at=$&at_time
    let threshold = (2*j - 8)/7
    let trip = input + last_step/2
    if decision > half
      let trip = input - last_step/2
    end
    let error_lsb = (trip - threshold)/lsb
    if abs(error_lsb) > 1.19
      let trip = 1000
      let error_lsb = 1000
    end
    echo "trip_$path$number = $&trip"
    let worst = max(worst, abs(error_lsb))
    if j <> 4
      let products = products + trip*threshold
      let squares = squares + threshold*threshold
    end
  end
end
let scale = products/squares
echo "trip_error_lsb = $&worst"
echo "trip_scale = $&scale"
.endc
.end
