* clockgen: non-overlapping phases, early and delayed copies

.subckt clockgen CLK P1 P1B P1D P1DB P1E P1EB P1ED P1EDB P2 P2B P2D P2DB CMPB VDD VSS

* CLK delay line
* Eleven short RC stages make the P1E lead instead of one 7 ns RC edge,
* because an inverter that crosses its threshold on a slow ramp stops the
* whole-modulator run with "timestep too small". Each stage loads its rppd
* with the next inverter's gate alone, so the MIM tolerance drops out and the
* lead moves by less than 20% over the corners.
xdelay1 CLK delay1 VDD VSS delay_stage
xdelay2 delay1 delay2 VDD VSS delay_stage
xdelay3 delay2 delay3 VDD VSS delay_stage
xdelay4 delay3 delay4 VDD VSS delay_stage
xdelay5 delay4 delay5 VDD VSS delay_stage
xdelay6 delay5 delay6 VDD VSS delay_stage
xdelay7 delay6 delay7 VDD VSS delay_stage
xdelay8 delay7 delay8 VDD VSS delay_stage
xdelay9 delay8 delay9 VDD VSS delay_stage
xdelay10 delay9 delay10 VDD VSS delay_stage
xdelay11 delay10 delay11 VDD VSS delay_stage

* delayed clock, both polarities
xsensen clkd delay11 VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsensep clkd delay11 VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbufn clkdb clkd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp clkdb clkd VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* non-overlap latch
* Each NOR waits for the other side's delayed copy, so a phase rises only when
* the bottom-plate switches of the other phase are already open. The weak
* pull-ups (1 um, 0.26 um long) slow only that rising edge and hold both gaps
* above 0.5 ns when fast.
xnor1na p1_nor clkdb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor1nb p1_nor P2D VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor1pa nor1_mid clkdb VDD VDD sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor1pb p1_nor P2D nor1_mid VDD sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2na p2_nor clkd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2nb p2_nor P1D VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2pa nor2_mid clkd VDD VDD sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2pb p2_nor P1D nor2_mid VDD sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* P1E falls on the undelayed CLK edge.
xnandna p1e_nand P1 nand_mid VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnandnb nand_mid CLK VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnandpa p1e_nand P1 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnandpb p1e_nand CLK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrven P1E p1e_nand VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdrvep P1E p1e_nand VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xdrvebn P1EB P1E VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrvebp P1EB P1E VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdlyen P1ED P1EB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdlyep P1ED P1EB VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xdlyebn P1EDB P1ED VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.59p ad=1.59p ps=10.06u pd=10.06u
xdlyebp P1EDB P1ED VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u

* comparator clock, low while the comparators evaluate
* The window opens when P1E falls and closes when P1DB rises after P1 falls.
* P1DB is three inverters behind P1 and P1E only two, so when P1 rises P1E is
* high before P1DB falls and the window cannot open.
xcknorna cmp_clock P1E VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcknornb cmp_clock P1DB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcknorpa cknor_mid P1E VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xcknorpb cmp_clock P1DB cknor_mid VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* 0.4 pF of tails, resets and wiring, 0.2 to 0.3 ns edges
xckinvn CMPB cmp_clock VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xckinvp CMPB cmp_clock VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends clockgen


* One delay stage: inverter into 21 kohm, loaded by the next gate, about
* 0.55 ns with 1.1 ns edges at typical
.subckt delay_stage A Y VDD VSS
xn drive A VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp drive A VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr drive Y VSS rppd w=0.5u l=41u b=0
.ends delay_stage
