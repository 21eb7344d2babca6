* Bootstrapped NMOS sampling switch
* The boost capacitor is charged to VDD while CLK is low and then lifted onto
* the input, so the switch sees a constant gate drive. No gate oxide sees much
* more than VDD: the gate pull-down has a cascode, and the PMOS
* that passes the boosted voltage has its gate taken to the capacitor's
* bottom plate.

.subckt bootstrap_switch IN OUT CLK CLKB VDD VSS width=30u side=18u

* Main switch, 34 to 38 ohm at 30 um when slow and cold
xmain IN gate OUT VSS sg13_lv_nmos w={width} l=0.13u as={width*0.34u} ad={width*0.34u} ps={2*(width + 0.34u)} pd={2*(width + 0.34u)}

* 0.5 pF at 18 um holds the gate drive near 0.93 V when slow (VDD 1.08 V)
* against about 50 fF of gate load
xboost boost_top boost_bottom cap_cmim w={side} l={side}

xcharge VDD gate boost_top boost_top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbottomreset boost_bottom CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbottomtrack boost_bottom gate IN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xlift boost_top pass_gate gate boost_top sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xliftoff pass_gate CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlifton pass_gate CLK boost_bottom VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xgatecascode gate VDD gate_low VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgatereset gate_low CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bootstrap_switch
