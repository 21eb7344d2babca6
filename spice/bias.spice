* bias: constant-gm reference with threshold compensation, start-up and common-mode dividers

.subckt bias EN VREF IB1I IB1Q IB2I IB2Q VCMI VREFH VCMC VDD VSS

* Matched NMOS use 5 um fingers and matched PMOS 10 um fingers, so every ratio
* is a finger count. The kit's NMOS current per micron grows with finger width
* (1.7 times from 1 um to 10 um near threshold) and its PMOS loses
* current above 12 um, so mixed finger widths would not mirror.
* Multi-finger diffusions are shared: as = ad = w*0.19u, ps = pd = w + ng*0.38u.

* Enable
xinverterp enable_bar EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvertern enable_bar EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdisablepmos pmos_gate EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdisablestack cascode_gate enable_bar VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdisablemirror mirror_gate enable_bar VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdisablefollower follower_gate enable_bar VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Constant-gm core
* The PMOS copy feeds a cascoded diode stack, whose top node biases every
* NMOS cascode and whose bottom node every NMOS mirror. The PMOS copies run
* at gm/ID near 18 (L = 2 um, Vsg 0.40 V at 6 uA) for output resistance.
xcorecopy cascode_gate pmos_gate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=7.6p ad=7.6p ps=41.52u pd=41.52u
xcorediode pmos_gate pmos_gate VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=7.6p ad=7.6p ps=41.52u pd=41.52u
* Stack at 10 uA in weak inversion (gm/ID near 22). Even at L = 2 um the lv
* NMOS current rises by a quarter from 0.3 V to 0.8 V of drain, so every
* NMOS mirror is cascoded.
xstackcascode mirror_gate cascode_gate cascode_gate VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xstack mirror_gate mirror_gate VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
* Four times the stack's fingers at 0.57 times its current, so about 65 mV
* (nVt ln 7) falls across the resistor. The cascode holds the drain near
* the stack's own, so the ratio does not move with VDD.
xcorecascode pmos_gate cascode_gate degenerated_drain VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xcoremirror degenerated_drain mirror_gate degenerated_source VSS sg13_lv_nmos w=160u l=2u ng=32 as=30.4p ad=30.4p ps=172.16u pd=172.16u
* 11.4 kohm
xcoreresistor degenerated_source VSS VSS rppd w=1u l=44u b=0

* Threshold-referenced current
* The core's current rises with absolute temperature. A second current, the
* gate-source voltage of a weak-inversion NMOS over rppd, falls with it and is
* summed into the stack, which also raises the core's effective ratio when
* cold. The mix holds the outputs within about 5% over process and
* temperature, where the core alone, set to 10 uA at typical, would spread
* from 6.5 to 14 uA.
* Half the core current, 3 uA, into the sensing NMOS: gm/ID near 25 and
* about 0.21 V from gate to source, which the follower puts across 48.9 kohm
xsensecopy follower_gate pmos_gate VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xsense follower_gate threshold_source VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xfollower threshold_mirror follower_gate threshold_source VSS sg13_lv_nmos w=20u l=1u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xthresholdresistor threshold_source VSS VSS rppd w=1u l=190u b=0
* 4 uA into the stack, one to one
xthresholddiode threshold_mirror threshold_mirror VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=7.6p ad=7.6p ps=41.52u pd=41.52u
xthresholdcopy cascode_gate threshold_mirror VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=7.6p ad=7.6p ps=41.52u pd=41.52u

* Start-up
* With the stack off, the weak pull-up lifts kick and the kick device pulls
* the PMOS gates down. Once the stack conducts, the release device, at half
* the stack's width, holds kick within 10 mV of VSS against the pull-up's
* 0.8 uA. EN low turns the pull-up off and clears kick.
xkickpullup kick enable_bar VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkickrelease kick mirror_gate VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xkickclear kick enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick pmos_gate kick VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Outputs, 10 uA each
* Each copies the stack at the same drain voltage, so the OTA's diode voltage
* (VDD - 0.5 V) does not reach the mirror.
xsink1i tap1i mirror_gate VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xcascode1i IB1I cascode_gate tap1i VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xsink1q tap1q mirror_gate VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xcascode1q IB1Q cascode_gate tap1q VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xsink2i tap2i mirror_gate VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xcascode2i IB2I cascode_gate tap2i VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xsink2q tap2q mirror_gate VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u
xcascode2q IB2Q cascode_gate tap2q VSS sg13_lv_nmos w=40u l=1u ng=8 as=7.6p ad=7.6p ps=43.04u pd=43.04u

* Common-mode dividers from VREF
* They run whatever EN is. Each node takes a charge packet every clock, and
* its size moves with the code and the signal: with 50 pF the levels at the
* decisions scattered by up to 1.5 mV at fast. The loop's start-up also moves
* the load currents by several uA over the first 20 clocks. So the dividers
* are stiff, about 0.55 kohm on VCMI and VREFH and 1.8 kohm on VCMC, behind
* 150, 150 and 40 pF, and the time constants stay near 80 ns.
* VCMI and VREFH: about 1.1 kohm each side, 270 uA
xcmitop VREF VCMI VSS rppd w=2u l=8u b=0
xcmibottom VCMI VSS VSS rppd w=2u l=8u b=0
xcmidecoupling VCMI VSS cap_cmim w=316u l=316u

xhalftop VREF VREFH VSS rppd w=2u l=8u b=0
xhalfbottom VREFH VSS VSS rppd w=2u l=8u b=0
xhalfdecoupling VREFH VSS cap_cmim w=316u l=316u

* VCMC, 0.35 V: 80 uA, kickback only
xcomparetop VREF VCMC VSS rppd w=2u l=24u b=0
xcomparebottom VCMC VSS VSS rppd w=2u l=33.75u b=0
xcomparedecoupling VCMC VSS cap_cmim w=163u l=163u

.ends bias
