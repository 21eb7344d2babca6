Input network distortion, I path, -6 dBFS at 4.5 MHz from 500 ohm

* Tone on bin 9 of 32 samples (4.5 MHz), 0.3 V differential peak
.param fin = {16e6*9/32}
.param amplitude = 0.15
.param rsource = 500

* Supplies, references and bias
* Supply, reference and enable ramp up over 10 ns. No DC operating point of
* the clock generator converges at ss, -40 C, while one at zero supply does.
vsupply vdd 0 pwl(0 0 10n {vdd})
vreference vref 0 pwl(0 0 10n {vref})
venable en 0 pwl(0 0 10n {vdd})
xbias en vref ib1i ib1q ib2i ib2q vcmi vrefh vcmc vdd 0 bias
xload1i ib1i ib1i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload1q ib1q ib1q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2i ib2i ib2i vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload2q ib2q ib2q vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* 16 MHz clock through the clock generator, with the top level's wire loads
vclock clk 0 pulse(0 {vdd} 0 0.1n 0.1n 31.15n 62.5n)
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

* I input through 500 ohm on each pin
vxp xp_source 0 sin({vref} {amplitude} {fin} 0 0 0)
vxn xn_source 0 sin({vref} {-amplitude} {fin} 0 0 0)
rxp xp_source xip {rsource}
rxn xn_source xin {rsource}

* First stage, I path, held in discharge
* The integrator's own discharge switches hold the summing nodes at VCMI in
* place of the OTA, and the outputs rest at VREF. The Cs top plates are cut
* from the summing nodes for the whole of P1E and held at VCMI by their own
* reset switches, so the charge fixed when P1E falls does not depend on what
* holds the summing nodes.
venb enb 0 {vdd}
xin1ip xip b1ip p1ed p1edb vdd 0 bootstrap_switch
xin1in xin b1in p1ed p1edb vdd 0 bootstrap_switch
xint1i b1ip b1in vref vref u1ip u1in s1ip s1in p1e p1 p1b p1d p1db
+ p2 p2b p2d p2db enb vcmi vdd 0 integrator stage=1
xholdp u1ip vref 0 rppd w=1u l=10u
xholdn u1in vref 0 rppd w=1u l=10u
cwire_s1ip s1ip 0 20f
cwire_s1in s1in 0 20f

* Adder of the I path on the same pins, A and B at rest
xaddi xip xin vref vref vref vref
+ add1p add1n add2p add2n add3p add3n add4p add4n add5p add5n add6p add6n add7p add7n
+ p1ed p1edb p2 p2b vref vcmc vdd 0 adder

* Comparator input pairs as gate loads on the sum nodes
xgate1p vdd add1p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate1n vdd add1n vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate2p vdd add2p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate2n vdd add2n vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate3p vdd add3p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate3n vdd add3n vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate4p vdd add4p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate4n vdd add4n vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate5p vdd add5p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate5n vdd add5n vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate6p vdd add6p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate6n vdd add6n vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate7p vdd add7p vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
xgate7n vdd add7n vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u

.option reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
save v(p1e) v(vdd) v(b1ip) v(xint1i.top_sp) v(b1in) v(xint1i.top_sn) v(vcmi) v(vcmc)
tran 0.5n 3.02u 0 0.5n uic

* Sampled charge as bottom minus top plate voltage, taken as P1E passes 20%
* of VDD on its way down. The top switches are off by then, and the bottom
* switches open only after P1ED falls.
let held = v(b1ip) - v(xint1i.top_sp) - v(b1in) + v(xint1i.top_sn)
let level = 0.2*v(vdd)[length(v(vdd)) - 1]
* Sixteen warm-up clocks, so that VCMI and VCMC have settled before the
* first sample.
let warmup = 16
let count = 32
let samples = vector(count)
let instants = vector(count)
let vcmi_samples = vector(count)
let vcmc_samples = vector(count)
let index = 0
while index < count
  let edge = warmup + index + 1
  let falling = -1
  meas tran falling when v(p1e)=$&level fall=$&edge
  let value = 0
  let vcmi_value = 0
  let vcmc_value = 0
  if falling > 0
    meas tran value find held at=$&falling
    meas tran vcmi_value find v(vcmi) at=$&falling
    meas tran vcmc_value find v(vcmc) at=$&falling
  end
  let samples[index] = value
  let instants[index] = falling
  let vcmi_samples[index] = vcmi_value
  let vcmc_samples[index] = vcmc_value
  let index = index + 1
end

* References at the samples against their mean over the last eight
let vcmi_final = mean(vcmi_samples[24,31])
let vcmc_final = mean(vcmc_samples[24,31])
let vcmi_error = vecmax(abs(vcmi_samples - vcmi_final))
let vcmc_error = vecmax(abs(vcmc_samples - vcmc_final))
let reference_error_mv = 1000
if vcmi_error > vcmc_error
  let reference_error_mv = vcmi_error*1e3
else
  let reference_error_mv = vcmc_error*1e3
end
echo reference_error_mv = $&reference_error_mv

* Record for the measurement script; a missed edge leaves its instant at -1
setplot new
let clock = vector(32)
setscale clock
let held = tran1.samples
let instant = tran1.instants
set wr_singlescale
set wr_vecnames
wrdata distortion.txt held instant
.endc

.end
