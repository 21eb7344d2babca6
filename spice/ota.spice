* Folded-cascode OTA with switched-capacitor common-mode feedback

.subckt ota INP INN OUTP OUTN IBIAS P1 P1B P2 P2B VCMO VDD VSS stage=1

* Stage 2 has half of the signal-path fingers and the same bias branches
.param scale = {1 - (stage - 1)*0.5}

* Multi-finger devices share their diffusions, so as=ad=w*0.19u and
* ps=pd=w+ng*0.38u. Every mirrored device is built from fingers equal to its
* diode, so the ratios are finger counts. PMOS fingers stay at 12 um or
* below because the kit's PMOS model loses most of its current in wider ones
* (30% at 16 um, 99% at 30 um).

* Reference diode for the 10 uA that IBIAS sinks
xreference IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Tail, 320 uA
* gm/ID near 15 at slow puts the saturation voltage at 0.13 V against 0.27 V
* of headroom at 1.08 V, -40 C. L = 0.5 keeps the mirror within 3%.
xtail tail IBIAS VDD VDD sg13_lv_pmos w={256u*scale} l=0.5u ng={32*scale}
+ as={256u*scale*0.19u} ad={256u*scale*0.19u} ps={256u*scale + 32*scale*0.38u} pd={256u*scale + 32*scale*0.38u}

* Input pair, 160 uA each, bulk on the tail
* gm/ID near 21 gives 3.4 mS when slow and cold and 2.6 mS when slow and hot,
* which the 28 ns settling needs with a feedback factor of 0.19. L = 0.26
* keeps the gate load near 0.5 pF against 5.3 pF on the summing node. The
* bulk on the source gains about 40 mV of tail headroom.
xinputp foldp INP tail tail sg13_lv_pmos w={201.6u*scale} l=0.26u ng={20*scale}
+ as={201.6u*scale*0.19u} ad={201.6u*scale*0.19u} ps={201.6u*scale + 20*scale*0.38u} pd={201.6u*scale + 20*scale*0.38u}
xinputn foldn INN tail tail sg13_lv_pmos w={201.6u*scale} l=0.26u ng={20*scale}
+ as={201.6u*scale*0.19u} ad={201.6u*scale*0.19u} ps={201.6u*scale + 20*scale*0.38u} pd={201.6u*scale + 20*scale*0.38u}

* Folding sinks, 240 uA each
* The output branches carry half of the input current, not all of it. The
* NMOS intrinsic gain is only about 20 at 0.3 V, so the smaller sink current
* is what lifts the DC gain above 50 dB when hot. Large steps cut one cascode
* off for a few nanoseconds, which the settling run covers.
xsinkp foldp bias_sink VSS VSS sg13_lv_nmos w={129.6u*scale} l=1.5u ng={24*scale}
+ as={129.6u*scale*0.19u} ad={129.6u*scale*0.19u} ps={129.6u*scale + 24*scale*0.38u} pd={129.6u*scale + 24*scale*0.38u}
xsinkn foldn bias_sink VSS VSS sg13_lv_nmos w={129.6u*scale} l=1.5u ng={24*scale}
+ as={129.6u*scale*0.19u} ad={129.6u*scale*0.19u} ps={129.6u*scale + 24*scale*0.38u} pd={129.6u*scale + 24*scale*0.38u}

* NMOS cascodes, 80 uA each
* Wide and long for intrinsic gain. Their gate load sets the folding pole, a
* few hundred MHz out against the 56 MHz loop crossover.
xcascodenp OUTP bias_ncas foldp VSS sg13_lv_nmos w={120u*scale} l=1.5u ng={10*scale}
+ as={120u*scale*0.19u} ad={120u*scale*0.19u} ps={120u*scale + 10*scale*0.38u} pd={120u*scale + 10*scale*0.38u}
xcascodenn OUTN bias_ncas foldn VSS sg13_lv_nmos w={120u*scale} l=1.5u ng={10*scale}
+ as={120u*scale*0.19u} ad={120u*scale*0.19u} ps={120u*scale + 10*scale*0.38u} pd={120u*scale + 10*scale*0.38u}

* PMOS cascodes
* gm/ID near 17 leaves room for the 0.75 V output at 1.08 V
xcascodepp OUTP bias_pcas sourcep VDD sg13_lv_pmos w={72u*scale} l=0.5u ng={8*scale}
+ as={72u*scale*0.19u} ad={72u*scale*0.19u} ps={72u*scale + 8*scale*0.38u} pd={72u*scale + 8*scale*0.38u}
xcascodepn OUTN bias_pcas sourcen VDD sg13_lv_pmos w={72u*scale} l=0.5u ng={8*scale}
+ as={72u*scale*0.19u} ad={72u*scale*0.19u} ps={72u*scale + 8*scale*0.38u} pd={72u*scale + 8*scale*0.38u}

* PMOS sources, gates on the common-mode feedback node
xsourcep sourcep cmfb VDD VDD sg13_lv_pmos w={96u*scale} l=0.5u ng={8*scale}
+ as={96u*scale*0.19u} ad={96u*scale*0.19u} ps={96u*scale + 8*scale*0.38u} pd={96u*scale + 8*scale*0.38u}
xsourcen sourcen cmfb VDD VDD sg13_lv_pmos w={96u*scale} l=0.5u ng={8*scale}
+ as={96u*scale*0.19u} ad={96u*scale*0.19u} ps={96u*scale + 8*scale*0.38u} pd={96u*scale + 8*scale*0.38u}

* Bias branches, 10 uA each
xmirrorsink bias_sink IBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdiodesink bias_sink bias_sink VSS VSS sg13_lv_nmos w=5.4u l=1.5u as=1.836p ad=1.836p ps=11.48u pd=11.48u

* Each cascode gate comes from a replica at the cascode's own current density,
* lifted by 10 uA through rppd. The folding and source nodes then sit one IR
* drop from their rails at every corner. A plain long diode here let the NMOS
* cascodes leave saturation at 0.56 V output when fast and hot.
xmirrorncas bias_ncas IBIAS VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xreplicancas bias_ncas bias_ncas drop_ncas VSS sg13_lv_nmos w=15u l=1.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xdropncas drop_ncas VSS VSS rppd w=0.5u l=53u b=0

xmirrorpcas bias_pcas bias_sink VSS VSS sg13_lv_nmos w=5.4u l=1.5u as=1.836p ad=1.836p ps=11.48u pd=11.48u
xreplicapcas bias_pcas bias_pcas drop_pcas VDD sg13_lv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xdroppcas VDD drop_pcas VSS rppd w=0.5u l=32u b=0

* One PMOS source finger at its own current, the target for the feedback node
xmirrorcm bias_cm bias_sink VSS VSS sg13_lv_nmos w=5.4u l=1.5u as=1.836p ad=1.836p ps=11.48u pd=11.48u
xreplicacm bias_cm bias_cm VDD VDD sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Common-mode sense capacitors
xsensep OUTP cmfb cap_cmim w=7u l=7u
xsensen OUTN cmfb cap_cmim w=7u l=7u

* Switched capacitors, across the sense capacitors in P1 and charged to
* VCMO - bias_cm in P2. The transfer phase then sees the lighter load. Equal
* to the sense capacitors, so a start-up error halves every clock.
xswitchedp refreshp_out refreshp_in cap_cmim w=7u l=7u
xswitchedn refreshn_out refreshn_in cap_cmim w=7u l=7u

xsharepn OUTP P1 refreshp_out VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharepp OUTP P1B refreshp_out VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharenn OUTN P1 refreshn_out VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharenp OUTN P1B refreshn_out VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharecpn cmfb P1 refreshp_in VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharecpp cmfb P1B refreshp_in VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharecnn cmfb P1 refreshn_in VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsharecnp cmfb P1B refreshn_in VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xrefreshpn VCMO P2 refreshp_out VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefreshpp VCMO P2B refreshp_out VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefreshnn VCMO P2 refreshn_out VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefreshnp VCMO P2B refreshn_out VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefreshcpn bias_cm P2 refreshp_in VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefreshcpp bias_cm P2B refreshp_in VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefreshcnn bias_cm P2 refreshn_in VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefreshcnp bias_cm P2B refreshn_in VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ota
