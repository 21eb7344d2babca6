* Rotation logic through d_cosim, with bridges and CMOS output drivers

.subckt rotation P1 EN CI0 CI1 CI2 CI3 CI4 CI5 CI6 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6
+ SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6
+ SWAP DOUTI0 DOUTI1 DOUTI2 DOUTQ0 DOUTQ1 DOUTQ2 VDD VSS

* Verilator model, built by make -f rtl/rtl.mk cosim
.include ../build/rtl/rotation_cosim.spice

* estimated loads: standard-cell input pin and wiring
cp1 P1 VSS 3f
cen EN VSS 3f
cci0 CI0 VSS 3f
cci1 CI1 VSS 3f
cci2 CI2 VSS 3f
cci3 CI3 VSS 3f
cci4 CI4 VSS 3f
cci5 CI5 VSS 3f
cci6 CI6 VSS 3f
ccq0 CQ0 VSS 3f
ccq1 CQ1 VSS 3f
ccq2 CQ2 VSS 3f
ccq3 CQ3 VSS 3f
ccq4 CQ4 VSS 3f
ccq5 CQ5 VSS 3f
ccq6 CQ6 VSS 3f

* input bridges
* Digital nets carry a d prefix, because ngspice names are case-blind and
* CI0 and ci0 would be one node.
* The comparator bridges carry the whole CI/CQ-to-select delay of the routed
* logic as the flow reports it (make flow, 5% derate included): 4.413 ns with
* the slow library, 2.792 ns typical and 1.867 ns fast, which the bench
* rounds to 1.87 ns. With 4.41 and 2.79 ns the whole-modulator run stopped at
* slow and tt (design notes), so the picosecond figures are kept there. A deck sees no process name, so the corner is
* told by its supply. Register outputs follow P1 by an estimated 0.3 ns clock
* to output.
.param code_delay = {vdd < 1.14 ? 4.413n : (vdd > 1.26 ? 1.87n : 2.792n)}
aclock [P1 EN] [clock enable] bridge_clock
acodes [CI0 CI1 CI2 CI3 CI4 CI5 CI6 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6]
+ [dci0 dci1 dci2 dci3 dci4 dci5 dci6 dcq0 dcq1 dcq2 dcq3 dcq4 dcq5 dcq6] bridge_codes
.model bridge_clock adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=0.3n fall_delay=0.3n)
.model bridge_codes adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay={code_delay} fall_delay={code_delay})

* logic, one input and one output vector in port order
alogic [clock enable dci0 dci1 dci2 dci3 dci4 dci5 dci6 dcq0 dcq1 dcq2 dcq3 dcq4 dcq5 dcq6]
+ [s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ sw di0 di1 di2 dq0 dq1 dq2] rotation_logic

* output bridges, at the corner supply
* The 300 ps edges are those of a small logic cell driving its wire. With
* 100 ps edges and the drawn core, the 280-clock run stopped at slow.
aout [s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6
+ sw di0 di1 di2 dq0 dq1 dq2]
+ [b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6
+ bsw bi0 bi1 bi2 bq0 bq1 bq2] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=300p t_fall=300p)

* output drivers
xs1_0 b1_0 SEL1_0 VDD VSS rotation_driver
xs1_1 b1_1 SEL1_1 VDD VSS rotation_driver
xs1_2 b1_2 SEL1_2 VDD VSS rotation_driver
xs1_3 b1_3 SEL1_3 VDD VSS rotation_driver
xs1_4 b1_4 SEL1_4 VDD VSS rotation_driver
xs1_5 b1_5 SEL1_5 VDD VSS rotation_driver
xs1_6 b1_6 SEL1_6 VDD VSS rotation_driver
xs2_0 b2_0 SEL2_0 VDD VSS rotation_driver
xs2_1 b2_1 SEL2_1 VDD VSS rotation_driver
xs2_2 b2_2 SEL2_2 VDD VSS rotation_driver
xs2_3 b2_3 SEL2_3 VDD VSS rotation_driver
xs2_4 b2_4 SEL2_4 VDD VSS rotation_driver
xs2_5 b2_5 SEL2_5 VDD VSS rotation_driver
xs2_6 b2_6 SEL2_6 VDD VSS rotation_driver
xswap bsw SWAP VDD VSS rotation_driver
xdi0 bi0 DOUTI0 VDD VSS rotation_driver
xdi1 bi1 DOUTI1 VDD VSS rotation_driver
xdi2 bi2 DOUTI2 VDD VSS rotation_driver
xdq0 bq0 DOUTQ0 VDD VSS rotation_driver
xdq1 bq1 DOUTQ1 VDD VSS rotation_driver
xdq2 bq2 DOUTQ2 VDD VSS rotation_driver

.ends rotation

* Output driver, one inverter as in the library's output cells. The wrapper
* hands it the complement of each logic output. A select drives one dac_unit
* inverter and four switch gates (about 20 fF), SWAP the two transfer gates of
* the core (under 10 fF), and the codes a 50 fF pad load.
.subckt rotation_driver A Y VDD VSS

* The bridge reaches the gates through 1 kohm, the logic cell's own output
* resistance. d_cosim cannot step back when ngspice rejects a time point, so
* a bridge output can jump, and the resistor keeps that jump off the gate
* capacitance.
rsource A gate 1k
xn Y gate VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp Y gate VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends rotation_driver
