fogquadsdm whole modulator, 24 warm-up and 256 measured clocks, -6 dBFS complex tone on bin 65

.include ../spice/fogquadsdm.spice

* Tone on bin 65 of 256 at fs = 16 MHz, phase zero at the first measured sample.
* The first measured sample is the P1E falling edge of clock 24, nominally 36.8 ns
* after that clock's start (CLK rises 5 ns into each period and P1E falls just after CLK).
.param fs=16e6 nbin=65 nrec=256 nwarm=24
.param fin={nbin*fs/nrec} tsample0={nwarm/fs+36.8e-9}
.param amp=0.15 phase0={-360*fin*tsample0}

* Power-up
* Supply, reference and enable ramp up together in 10 ns from zero, with no
* operating point (uic), and the bias starts by itself, so every node finds
* this corner's own working point during the 24 warm-up clocks. The
* references are within 0.1% of their levels after about 10 of them. No DC
* operating point of the whole circuit converges at the slow corner, even
* with every source at zero, and one taken at typical would hand the other
* corners the wrong common-mode feedback levels.
vdd vdd 0 pwl(0 0 10n {vdd})
vref_source vref_ideal 0 pwl(0 0 10n {vref})
rref vref_ideal vref 5
cref vref 0 10n
vref_pin vref vref_in 0
ven en 0 pwl(0 0 10n {vdd})

* trim at mid code, no magnitude bit set
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

* 16 MHz clock with 0.2 ns edges through the bench driver's 50 ohm
vclk clk_ideal 0 pulse(0 {vdd} 5n 0.2n 0.2n 31.05n 62.5n)
rclk clk_ideal clk 50

* mixer outputs, 500 ohm each, common mode 0.6 V
vinip inip_ideal 0 sin(0.6 {amp} {fin} 0 0 {phase0+90})
vinin inin_ideal 0 sin(0.6 {amp} {fin} 0 0 {phase0+270})
vinqp inqp_ideal 0 sin(0.6 {amp} {fin} 0 0 {phase0})
vinqn inqn_ideal 0 sin(0.6 {amp} {fin} 0 0 {phase0+180})
rinip inip_ideal inip 500
rinin inin_ideal inin 500
rinqp inqp_ideal inqp 500
rinqn inqn_ideal inqn 500

xdut vdd 0 vref_in clk en inip inin inqp inqn trim0 trim1 trim2 trim3 trim4 trim5
+ douti0 douti1 douti2 doutq0 doutq1 doutq2 fogquadsdm

* output pins drive a pad-sized load
cdouti0 douti0 0 50f
cdouti1 douti1 0 50f
cdouti2 douti2 0 50f
cdoutq0 doutq0 0 50f
cdoutq1 doutq1 0 50f
cdoutq2 doutq2 0 50f

* Trapezoidal integration with a 5 ns step cap. XSPICE devices would cut
* trtol to 1 and double the time points, so xtrtol puts it back to 7. A
* charge floor of 12 fC in the truncation error test lets the small device
* charges of the logic edges take long steps, while every integrator, DAC and
* sampling capacitor (0.15 to 1.05 pF near 0.6 V) keeps its own relative
* tolerance. With 18 fC the rails' return to VREFH at each P1 left up to
* 1.4 mV of integration error on VREFH; on this netlist 11 fC stopped the
* run at fast, and on the one before 9, 10, 12 and 20 fC stopped it at one
* corner or two (design notes). KLU takes an eighth off the run time, and
* the bench runs no .noise.
.option method=trap xtrtol=7 chgtol=1.2e-14 klu
.csparam tstop={(nwarm + nrec)/fs + 120e-9}
.csparam measure_from={nwarm/fs + 5e-9}
.csparam measure_to={(nwarm + nrec)/fs + 5e-9}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(douti0) v(douti1) v(douti2) v(doutq0) v(doutq1) v(doutq2) v(clk) v(vdd) i(vdd)
+ v(xdut.p1e) v(xdut.add1ip) v(xdut.add1in) v(xdut.add4ip) v(xdut.add4in) v(xdut.add7ip) v(xdut.add7in)
+ v(xdut.add1qp) v(xdut.add1qn) v(xdut.add4qp) v(xdut.add4qn) v(xdut.add7qp) v(xdut.add7qn)
+ v(xdut.s1ip) v(xdut.s1in) v(xdut.s1qp) v(xdut.s1qn) v(xdut.vcmi)
+ v(xdut.u1ip) v(xdut.u1in) v(xdut.u1qp) v(xdut.u1qn) v(xdut.u2ip) v(xdut.u2in) v(xdut.u2qp) v(xdut.u2qn)
+ v(xdut.vrefh) v(xdut.vcmc) v(xdut.cmpb) v(vref_in) i(vref_pin) i(vclk) i(vinip) i(vinin) i(vinqp) i(vinqn)
+ v(inip) v(inin) v(inqp) v(inqn)
+ v(xdut.ci0) v(xdut.ci1) v(xdut.ci2) v(xdut.ci3) v(xdut.ci4) v(xdut.ci5) v(xdut.ci6) v(xdut.cq0) v(xdut.cq1) v(xdut.cq2) v(xdut.cq3) v(xdut.cq4) v(xdut.cq5) v(xdut.cq6)

tran 1n $&tstop 0 5n uic
rusage totiter tranpoints trantime
listing e > listing.txt

* Power drawn from every pin over the measured clocks: supply, VREF, the
* clock input and the four signal inputs
let supply_power = -v(vdd)*i(vdd)
let reference_power = v(vref_in)*i(vref_pin)
let clock_power = -v(clk)*i(vclk)
let input_power = -v(inip)*i(vinip) - v(inin)*i(vinin) - v(inqp)*i(vinqp) - v(inqn)*i(vinqn)
meas tran vdd_power_w avg supply_power from=$&measure_from to=$&measure_to
meas tran vref_power_w avg reference_power from=$&measure_from to=$&measure_to
meas tran clock_power_w avg clock_power from=$&measure_from to=$&measure_to
meas tran input_power_w avg input_power from=$&measure_from to=$&measure_to
let power_mw = (vdd_power_w + vref_power_w + clock_power_w + input_power_w)*1000
let vdd_power_mw = vdd_power_w*1000
let vref_power_mw = vref_power_w*1000
let clock_power_uw = clock_power_w*1e6
let input_power_uw = input_power_w*1e6
echo "power_mw = $&power_mw"
echo "vdd_power_mw = $&vdd_power_mw"
echo "vref_power_mw = $&vref_power_mw"
echo "clock_power_uw = $&clock_power_uw"
echo "input_power_uw = $&input_power_uw"

wrdata modulator.txt v(douti0) v(douti1) v(douti2) v(doutq0) v(doutq1) v(doutq2) v(clk) v(xdut.p1e) v(xdut.add1ip) v(xdut.add1in) v(xdut.add4ip) v(xdut.add4in) v(xdut.add7ip) v(xdut.add7in) v(xdut.add1qp) v(xdut.add1qn) v(xdut.add4qp) v(xdut.add4qn) v(xdut.add7qp) v(xdut.add7qn) v(xdut.s1ip) v(xdut.s1in) v(xdut.s1qp) v(xdut.s1qn) v(xdut.vcmi) v(xdut.u1ip) v(xdut.u1in) v(xdut.u1qp) v(xdut.u1qn) v(xdut.u2ip) v(xdut.u2in) v(xdut.u2qp) v(xdut.u2qn) v(xdut.vrefh) v(xdut.vcmc) v(xdut.cmpb) v(xdut.ci0) v(xdut.ci1) v(xdut.ci2) v(xdut.ci3) v(xdut.ci4) v(xdut.ci5) v(xdut.ci6) v(xdut.cq0) v(xdut.cq1) v(xdut.cq2) v(xdut.cq3) v(xdut.cq4) v(xdut.cq5) v(xdut.cq6)
.endc
.end
