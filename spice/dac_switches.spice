* Switches of both first-stage DACs: bottom-plate rails, unit steering, top-plate reset and transfer

.subckt dac_switches D1TP D1TN D2TP D2TN
+ D1B0P D1B1P D1B2P D1B3P D1B4P D1B5P D1B6P D1B0N D1B1N D1B2N D1B3N D1B4N D1B5N D1B6N
+ D2B0P D2B1P D2B2P D2B3P D2B4P D2B5P D2B6P D2B0N D2B1N D2B2N D2B3N D2B4N D2B5N D2B6N
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6
+ SUMP SUMN SUMQP SUMQN SWAP P1 P2 P2D VREF VREFH VCMI VDD VSS

xrails raila railb P2D VREF VREFH VDD VSS dac_rails

* DAC1 units
xdac1_0 D1B0P D1B0N SEL1_0 raila railb VDD VSS dac_unit
xdac1_1 D1B1P D1B1N SEL1_1 raila railb VDD VSS dac_unit
xdac1_2 D1B2P D1B2N SEL1_2 raila railb VDD VSS dac_unit
xdac1_3 D1B3P D1B3N SEL1_3 raila railb VDD VSS dac_unit
xdac1_4 D1B4P D1B4N SEL1_4 raila railb VDD VSS dac_unit
xdac1_5 D1B5P D1B5N SEL1_5 raila railb VDD VSS dac_unit
xdac1_6 D1B6P D1B6N SEL1_6 raila railb VDD VSS dac_unit

* DAC2 units
xdac2_0 D2B0P D2B0N SEL2_0 raila railb VDD VSS dac_unit
xdac2_1 D2B1P D2B1N SEL2_1 raila railb VDD VSS dac_unit
xdac2_2 D2B2P D2B2N SEL2_2 raila railb VDD VSS dac_unit
xdac2_3 D2B3P D2B3N SEL2_3 raila railb VDD VSS dac_unit
xdac2_4 D2B4P D2B4N SEL2_4 raila railb VDD VSS dac_unit
xdac2_5 D2B5P D2B5N SEL2_5 raila railb VDD VSS dac_unit
xdac2_6 D2B6P D2B6N SEL2_6 raila railb VDD VSS dac_unit

* estimated wire loads: top plates from the core to their switches
cwd1p D1TP VSS 7f
cwd1n D1TN VSS 7f
cwd2p D2TP VSS 7f
cwd2n D2TN VSS 7f

* Transfer selects: straight = P2 and not SWAP, crossed = P2 and SWAP
xswapinvn swap_bar SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswapinvp swap_bar SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xstraightna straight_bar P2 straight_mid VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstraightnb straight_mid swap_bar VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstraightpa straight_bar P2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstraightpb straight_bar swap_bar VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstraightinvn straight straight_bar VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xstraightinvp straight straight_bar VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

xcrossedna crossed_bar P2 crossed_mid VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossednb crossed_mid SWAP VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossedpa crossed_bar P2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossedpb crossed_bar SWAP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcrossedinvn crossed crossed_bar VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcrossedinvp crossed crossed_bar VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Top plates to VCMI in P1
xrest1p D1TP P1 VCMI VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrest1n D1TN P1 VCMI VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrest2p D2TP P1 VCMI VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrest2n D2TN P1 VCMI VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Top plates to the summing nodes in P2
xd1ip D1TP straight SUMP VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd1in D1TN straight SUMN VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd1qp D1TP crossed SUMQP VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd1qn D1TN crossed SUMQN VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd2qp D2TP straight SUMQP VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd2qn D2TN straight SUMQN VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd2ip D2TP crossed SUMP VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd2in D2TN crossed SUMN VSS sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.ends dac_switches


* Bottom-plate rails of both DAC arrays

.subckt dac_rails RAILA RAILB P2D VREF VREFH VDD VSS

* rail gate drive
* The VREF PMOS and the VREF/2 NMOS of RAILA share one gate node, so they
* cannot both conduct near the switching point.
xnrest rest P2D VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xprest rest P2D VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xndrive drive rest VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdrive drive rest VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RAILA: VREF in P2, VREF/2 otherwise
* The VREF switch has its well on VREF, as the unit PMOS have theirs on the
* rail. 160 um in 4 um fingers gives 150 ohm when slow against about 2.4 pF
* of plates, trim coupling, wells and wiring.
xavref RAILA rest VREF VREF sg13_lv_pmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
xahalf RAILA rest VREFH VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* RAILB: ground in P2, VREF/2 otherwise
xbgnd RAILB drive VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xbhalf RAILB rest VREFH VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* estimated wire loads: each rail runs past 14 unit pairs and the dummies
cwa RAILA VSS 30f
cwb RAILB VSS 30f

.ends dac_rails
