* fogquadsdm top level
.include bias.spice
.include clockgen.spice
.include integrator.spice
.include bootstrap_switch.spice
.include input_gate.spice
.include integrator_core.spice
.include dac_switches.spice
.include dac_unit.spice
.include ota.spice
.include adder.spice
.include comparator.spice
.include trim.spice
.include rotation.spice

.subckt fogquadsdm VDD VSS VREF CLK EN INIP ININ INQP INQN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ DOUTI0 DOUTI1 DOUTI2 DOUTQ0 DOUTQ1 DOUTQ2

* references and bias
xbias EN VREF ib1i ib1q ib2i ib2q vcmi vrefh vcmc VDD VSS bias

* clock phases
xclock CLK p1 p1b p1d p1db p1e p1eb p1ed p1edb p2 p2b p2d p2db cmpb VDD VSS clockgen

* integrator discharge while disabled
xenbn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenbp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 1, I path: C = -U1Q, the core holds its OTA and both DACs
xin1ip INIP b1ip p1ed p1edb VDD VSS bootstrap_switch
xin1in ININ b1in p1ed p1edb VDD VSS bootstrap_switch
xint1i b1ip b1in u1qn u1qp u1ip u1in s1ip s1in p1e p1 p1b p1d p1db p2 p2b p2d p2db enb vcmi VDD VSS integrator stage=1
xcore s1ip s1in u1ip u1in ib1i p1 p1b p2 p2b VREF VDD VSS d1tp d1tn d2tp d2tn
+ d1b0p d1b1p d1b2p d1b3p d1b4p d1b5p d1b6p d1b0n d1b1n d1b2n d1b3n d1b4n d1b5n d1b6n
+ d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n integrator_core
xdacsw d1tp d1tn d2tp d2tn
+ d1b0p d1b1p d1b2p d1b3p d1b4p d1b5p d1b6p d1b0n d1b1n d1b2n d1b3n d1b4n d1b5n d1b6n
+ d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6
+ s1ip s1in s1qp s1qn swap p1 p2 p2d VREF vrefh vcmi VDD VSS dac_switches

* stage 1, Q path: C = U1I
xin1qp INQP b1qp p1ed p1edb VDD VSS bootstrap_switch
xin1qn INQN b1qn p1ed p1edb VDD VSS bootstrap_switch
xint1q b1qp b1qn u1ip u1in u1qp u1qn s1qp s1qn p1e p1 p1b p1d p1db p2 p2b p2d p2db enb vcmi VDD VSS integrator stage=1
xota1q s1qp s1qn u1qp u1qn ib1q p1 p1b p2 p2b VREF VDD VSS ota stage=1

* stage 2, I path: X = U1I, C = -U2Q
xin2ip u1ip b2ip p1d p1db VDD VSS input_gate
xin2in u1in b2in p1d p1db VDD VSS input_gate
xint2i b2ip b2in u2qn u2qp u2ip u2in s2ip s2in p1 p1 p1b p1d p1db p2 p2b p2d p2db enb vcmi VDD VSS integrator stage=2
xota2i s2ip s2in u2ip u2in ib2i p1 p1b p2 p2b VREF VDD VSS ota stage=2

* stage 2, Q path: X = U1Q, C = U2I
xin2qp u1qp b2qp p1d p1db VDD VSS input_gate
xin2qn u1qn b2qn p1d p1db VDD VSS input_gate
xint2q b2qp b2qn u2ip u2in u2qp u2qn s2qp s2qn p1 p1 p1b p1d p1db p2 p2b p2d p2db enb vcmi VDD VSS integrator stage=2
xota2q s2qp s2qn u2qp u2qn ib2q p1 p1b p2 p2b VREF VDD VSS ota stage=2

* DAC2 gain trim
xtrim d2tp d2tn d2b0p d2b1p d2b2p d2b3p d2b4p d2b5p d2b6p d2b0n d2b1n d2b2n d2b3n d2b4n d2b5n d2b6n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 p1 p1b vrefh vcmi VDD VSS trim

* quantizer, I path: VI = XI - 2 U1Q - U2I
xaddi INIP ININ u1qn u1qp u2in u2ip
+ add1ip add1in add2ip add2in add3ip add3in add4ip add4in add5ip add5in add6ip add6in add7ip add7in
+ p1ed p1edb p2 p2b VREF vcmc VDD VSS adder
xcmpi1 add1ip add1in cmpb ci0 VDD VSS comparator
xcmpi2 add2ip add2in cmpb ci1 VDD VSS comparator
xcmpi3 add3ip add3in cmpb ci2 VDD VSS comparator
xcmpi4 add4ip add4in cmpb ci3 VDD VSS comparator
xcmpi5 add5ip add5in cmpb ci4 VDD VSS comparator
xcmpi6 add6ip add6in cmpb ci5 VDD VSS comparator
xcmpi7 add7ip add7in cmpb ci6 VDD VSS comparator

* quantizer, Q path: VQ = XQ + 2 U1I - U2Q
xaddq INQP INQN u1ip u1in u2qn u2qp
+ add1qp add1qn add2qp add2qn add3qp add3qn add4qp add4qn add5qp add5qn add6qp add6qn add7qp add7qn
+ p1ed p1edb p2 p2b VREF vcmc VDD VSS adder
xcmpq1 add1qp add1qn cmpb cq0 VDD VSS comparator
xcmpq2 add2qp add2qn cmpb cq1 VDD VSS comparator
xcmpq3 add3qp add3qn cmpb cq2 VDD VSS comparator
xcmpq4 add4qp add4qn cmpb cq3 VDD VSS comparator
xcmpq5 add5qp add5qn cmpb cq4 VDD VSS comparator
xcmpq6 add6qp add6qn cmpb cq5 VDD VSS comparator
xcmpq7 add7qp add7qn cmpb cq6 VDD VSS comparator

* element rotation, swap and output codes
xrotation p1 EN ci0 ci1 ci2 ci3 ci4 ci5 ci6 cq0 cq1 cq2 cq3 cq4 cq5 cq6
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 swap
+ DOUTI0 DOUTI1 DOUTI2 DOUTQ0 DOUTQ1 DOUTQ2 VDD VSS rotation

* estimated wire loads
* Phase lines run the length of the array and the summing nodes cross the core, so
* we load them with estimates until the core is drawn and extracted.
cwire_p1 p1 VSS 150f
cwire_p1b p1b VSS 150f
cwire_p2 p2 VSS 150f
cwire_p2b p2b VSS 150f
cwire_p1d p1d VSS 100f
cwire_p1db p1db VSS 100f
cwire_p2d p2d VSS 150f
cwire_p2db p2db VSS 150f
cwire_p1e p1e VSS 100f
cwire_p1eb p1eb VSS 100f
cwire_p1ed p1ed VSS 60f
cwire_p1edb p1edb VSS 60f
cwire_cmpb cmpb VSS 100f
cwire_s1ip s1ip VSS 20f
cwire_s1in s1in VSS 20f
cwire_s1qp s1qp VSS 20f
cwire_s1qn s1qn VSS 20f
cwire_u1ip u1ip VSS 30f
cwire_u1in u1in VSS 30f
cwire_u1qp u1qp VSS 30f
cwire_u1qn u1qn VSS 30f
cwire_u2ip u2ip VSS 30f
cwire_u2in u2in VSS 30f
cwire_u2qp u2qp VSS 30f
cwire_u2qn u2qn VSS 30f

.ends fogquadsdm
