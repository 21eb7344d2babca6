* Switches of one DAC unit pair, steering both bottom plates between the shared rails

.subckt dac_unit BOTP BOTN SEL RAILA RAILB VDD VSS

* estimated wire loads: bottom-plate wiring from the switches to the array
cwbp BOTP VSS 3f
cwbn BOTN VSS 3f

* select complement
xnsel selb SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsel selb SEL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RAILA gates
* RAILA carries VREF in P2, which an NMOS cannot pass at ss, 1.08 V, -40 C.
* The PMOS sit in their own n-well tied to RAILA: with the well at VDD the
* body effect leaves them 0.1 V of overdrive there and 16 um gave 4.9 kohm,
* with the well on the rail 8 um gives 3 kohm. Keep the fingers narrow: a
* single PMOS finger wider than about 12 um gets a higher Ron from the model.
xanp BOTP SEL RAILA VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xapp BOTP selb RAILA RAILA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xann BOTN selb RAILA VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xapn BOTN SEL RAILA RAILA sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* estimated n-well of the two PMOS, to substrate
cwell RAILA VSS 5f

* RAILB gates
* RAILB only ever carries ground and VREF/2, so an NMOS alone passes it:
* 0.9 kohm at ground and 3.4 kohm at VREF/2 when slow.
xbnp BOTP selb RAILB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbnn BOTN SEL RAILB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dac_unit
