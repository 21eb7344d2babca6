First integrator core alone: OTA DC gain in the transfer phase

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
ibias ib 0 10u

* Phases held in the transfer state
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* Inputs at VCMI with the differential test signal. The DAC units hang on
* the summing nodes, bottom plates at VREF.
vinp sump 0 dc {vref/2} ac 0.5
vinn sumn 0 dc {vref/2} ac -0.5
xdut sump sumn outp outn ib p1 p1b p2 p2b vref vdd 0 sump sumn sump sumn
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ vref vref vref vref vref vref vref vref vref vref vref vref vref vref integrator_core

* The common-mode feedback node only holds charge in this phase, so a servo
* through 1 GH sets it where the refresh would leave it: output common mode
* minus VCMO above bias_cm. The open loop's outputs stay balanced because
* both halves are the same devices.
bservo servo 0 v = v(xdut.xota.bias_cm) + (v(outp) + v(outn))/2 - v(vref)
lservo servo xdut.xota.cmfb 1e9

.control
set num_threads=1
op
let output_cm_v = (v(outp) + v(outn))/2
let output_offset_mv = 1000*(v(outp) - v(outn))
echo output_cm_v = $&output_cm_v
echo output_offset_mv = $&output_offset_mv
ac dec 20 100 1meg
let gain_db = db(v(outp) - v(outn))
let dc_gain_db = -1
meas ac dc_gain_db find gain_db at=1e3
echo dc_gain_db = $&dc_gain_db
.endc
.end
