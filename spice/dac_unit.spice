* DAC unit pair with its bottom-plate switches

.subckt dac_unit TOPP TOPN BOTP BOTN SEL P2D P2DB VREF VREFH VDD VSS

* unit capacitors, top plate (PLUS) toward the summing node
xcp TOPP BOTP cap_cmim w=10u l=10u
xcn TOPN BOTN cap_cmim w=10u l=10u

* estimated wire loads: plate to substrate and switch wiring
cwbp BOTP VSS 3f
cwbn BOTN VSS 3f
cwtp TOPP VSS 1f
cwtn TOPN VSS 1f

* drive decode: selp = P2D and SEL, seln = P2D and not SEL
xna1 selpb P2D na VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna2 na SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa1 selpb P2D VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa2 selpb SEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xni1 selp selpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi1 selp selpb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the NOR pull-up is a two-PMOS stack, so it is drawn wide to match the NAND edge
xno1 seln P2DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno2 seln SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo1 nb P2DB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo2 seln SEL nb VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drives the 16 um PMOS of the BOTN gate, so it is a notch above minimum
xni2 selnb seln VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi2 selnb seln VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VREF transmission gates
* At ss, 1.08 V, -40 C the NMOS is off at 0.6 V, so the PMOS alone sets Ron.
* 16 um in four fingers gives 4.3 kohm there, and Ron Cu about 0.7 ns with the
* wcs MIM. Keep the fingers narrow: a single PMOS finger wider than about 12 um
* gets a higher Ron from the model, 145 kohm at 24 um.
xtnp BOTP selp VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpp BOTP selpb VREF VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xtnn BOTN seln VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpn BOTN selnb VREF VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ground switches, 1.7 kohm at slow
xgp BOTP seln VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgn BOTN selp VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VREFH rest switches, 3.2 kohm at slow against a 29 ns phase
xhp BOTP P2DB VREFH VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhn BOTN P2DB VREFH VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dac_unit
