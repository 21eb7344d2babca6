fogquadsdm whole modulator, 16 warm-up and 256 measured clocks, -6 dBFS complex tone on bin 65

.include ../spice/fogquadsdm.spice

* Tone on bin 65 of 256 at fs = 16 MHz, phase zero at the first measured sample.
* The first measured sample is the P1E falling edge of clock 16, nominally 36.8 ns
* after that clock's start (CLK rises 5 ns into each period and P1E falls just after CLK).
.param fs=16e6 nbin=65 nrec=256 nwarm=16
.param fin={nbin*fs/nrec} tsample0={nwarm/fs+36.8e-9}
.param amp=0.15 phase0={-360*fin*tsample0}

* Power-up
* Supply, reference and enable ramp up together in 10 ns and the bias starts
* by itself, so every node finds this corner's own working point during the
* warm-up clocks. A DC operating point of the whole circuit does not
* converge at the slow corner, and one taken at typical would hand the other
* corners the wrong common-mode feedback levels.
vdd vdd 0 pwl(0 0 10n {vdd})
vref_source vref_ideal 0 pwl(0 0 10n {vref})
rref vref_ideal vref 5
cref vref 0 10n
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

xdut vdd 0 vref clk en inip inin inqp inqn trim0 trim1 trim2 trim3 trim4 trim5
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
* charge floor of 20 fC in the truncation error test lets the small device
* charges of the logic edges take long steps, while every integrator, DAC and
* sampling capacitor (0.15 to 1.05 pF near 0.6 V) keeps its own relative
* tolerance. KLU takes an eighth off the run time, and the bench runs no .noise.
.option method=trap xtrtol=7 chgtol=2e-14 klu
.csparam tstop={(nwarm + nrec)/fs + 120e-9}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(douti0) v(douti1) v(douti2) v(doutq0) v(doutq1) v(doutq2) v(clk) v(vdd) i(vdd)
+ v(xdut.p1e) v(xdut.add1ip) v(xdut.add1in) v(xdut.add4ip) v(xdut.add4in) v(xdut.add7ip) v(xdut.add7in)
+ v(xdut.add1qp) v(xdut.add1qn) v(xdut.add4qp) v(xdut.add4qn) v(xdut.add7qp) v(xdut.add7qn)
+ v(xdut.s1ip) v(xdut.s1in) v(xdut.s1qp) v(xdut.s1qn) v(xdut.vcmi)
+ v(xdut.u1ip) v(xdut.u1in) v(xdut.u1qp) v(xdut.u1qn) v(xdut.u2ip) v(xdut.u2in) v(xdut.u2qp) v(xdut.u2qn)

tran 1n $&tstop 0 5n
rusage totiter tranpoints trantime
listing e > listing.txt

* supply power over the measured clocks
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=1.005u to=17.005u
let power_mw = power_w*1000
echo "power_mw = $&power_mw"

wrdata modulator.txt v(douti0) v(douti1) v(douti2) v(doutq0) v(doutq1) v(doutq2) v(clk) v(xdut.p1e) v(xdut.add1ip) v(xdut.add1in) v(xdut.add4ip) v(xdut.add4in) v(xdut.add7ip) v(xdut.add7in) v(xdut.add1qp) v(xdut.add1qn) v(xdut.add4qp) v(xdut.add4qn) v(xdut.add7qp) v(xdut.add7qn) v(xdut.s1ip) v(xdut.s1in) v(xdut.s1qp) v(xdut.s1qn) v(xdut.vcmi) v(xdut.u1ip) v(xdut.u1in) v(xdut.u1qp) v(xdut.u1qn) v(xdut.u2ip) v(xdut.u2in) v(xdut.u2qp) v(xdut.u2qn)
.endc
.end
