* clockgen: non-overlapping phases, early and delayed copies

.subckt clockgen CLK P1 P1B P1D P1DB P1E P1EB P1ED P1EDB P2 P2B P2D P2DB CMPB VDD VSS

* CLKD delay
* An rppd-cmim RC sets the 7 ns delay. Its spread over the corners is the
* resistor and capacitor tolerance (about +-20%), where an inverter chain
* would swing by a factor of two between ss at -40 C and ff at 85 C and miss
* the 5 to 9 ns window from P1E falling to P2 rising.
xrampn clock_bar CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrampp clock_bar CLK VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 24 kohm
xdelay_r clock_bar ramp VSS rppd w=0.5u l=11.2u b=3
* 0.3 pF
xdelay_c ramp VSS cap_cmim w=14.1u l=14.1u

* threshold and clean-up
* The first inverter sees the slow RC edge, so it is kept small with a light
* load, and the P/N ratio puts its threshold near VDD/2 to keep the duty cycle.
xsensen sensed ramp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsensep sensed ramp VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf1n clkdb sensed VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf1p clkdb sensed VDD VDD sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xbuf2n clkd clkdb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2p clkd clkdb VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* non-overlap latch
* Each NOR waits for the other side's delayed copy, so a phase rises only when
* the bottom-plate switches of the other phase are already open.
xnor1na p1_nor clkdb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor1nb p1_nor P2D VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor1pa nor1_mid clkdb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xnor1pb p1_nor P2D nor1_mid VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xnor2na p2_nor clkd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2nb p2_nor P1D VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2pa nor2_mid clkd VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xnor2pb p2_nor P1D nor2_mid VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u

* P1 drivers
* Final stages drive about 1 pF (P1, P1B) and 0.5 pF (P1D, P1DB) with edges
* near 0.3 ns at typical. PMOS fingers stay at 5 um or below.
xpre1n p1_pre p1_nor VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre1p p1_pre p1_nor VDD VDD sg13_lv_pmos w=3.75u l=0.13u as=1.275p ad=1.275p ps=8.18u pd=8.18u
xdrv1n P1 p1_pre VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xdrv1p P1 p1_pre VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
xdrv1bn P1B P1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xdrv1bp P1B P1 VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
xdly1n P1D P1B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdly1p P1D P1B VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xdly1bn P1DB P1D VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdly1bp P1DB P1D VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* P2 drivers
xpre2n p2_pre p2_nor VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpre2p p2_pre p2_nor VDD VDD sg13_lv_pmos w=3.75u l=0.13u as=1.275p ad=1.275p ps=8.18u pd=8.18u
xdrv2n P2 p2_pre VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xdrv2p P2 p2_pre VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
xdrv2bn P2B P2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xdrv2bp P2B P2 VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6 as=6.45p ad=6.45p ps=37.58u pd=37.58u
xdly2n P2D P2B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdly2p P2D P2B VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xdly2bn P2DB P2D VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdly2bp P2DB P2D VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* P1E = P1 and CLK
* P1E falls on the undelayed CLK edge. P1EB also clocks the fourteen
* comparators, so its driver is larger.
xnandna p1e_nand P1 nand_mid VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnandnb nand_mid CLK VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnandpa p1e_nand P1 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnandpb p1e_nand CLK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrven P1E p1e_nand VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdrvep P1E p1e_nand VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xdrvebn P1EB P1E VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
xdrvebp P1EB P1E VDD VDD sg13_lv_pmos w=25u l=0.13u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xdlyen P1ED P1EB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdlyep P1ED P1EB VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xdlyebn P1EDB P1ED VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdlyebp P1EDB P1ED VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* comparator clock, low while the comparators evaluate
* The comparators evaluate from the falling edge of P1E until P1 falls, and
* stay reset through P2 and the next P1E. Their reset kickback then lands after
* the decision, on a sum node that P2 resets anyway.
xcknorna cmpclk_nor P1E VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcknornb cmpclk_nor P1B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcknorpa cknor_mid P1E VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xcknorpb cmpclk_nor P1B cknor_mid VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xckinvn CMPB cmpclk_nor VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xckinvp CMPB cmpclk_nor VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends clockgen
