* Switched-capacitor integrator, capacitors and switches without the OTA

.subckt integrator BP BN CP CN OUTP OUTN SUMP SUMN PS P1 P1B P1D P1DB
+ P2 P2B P2D P2DB ENB VCMI VDD VSS stage=1 cs=0 cc=0 cd=0 cf=0

* BP and BN are the input capacitors' bottom plates. The switch that drives
* them from the input belongs to the parent, on the delayed copy of the phase
* whose copy PS resets the top plates: a bootstrap_switch on the first stage,
* an input_gate on the second. A transmission gate at 0.6 V is near threshold
* on both sides when slow, and its resistance then moves by kilohms over the
* input swing, far beyond the few ohms that -75 dB allows with 1.05 pF at
* 4 MHz, so the first stage samples through bootstrapped switches. The second
* stage is fed by the first stage's outputs and uses plain gates.

* Capacitors default to the stage's unit (1.05 pF or 250 fF), and a nonzero
* cs, cc, cd or cf overrides its own
.param unit = {stage == 1 ? 1.05p : 0.25p}
.param cs_value = {cs > 0 ? cs : unit}
.param cc_value = {cc > 0 ? cc : unit}
.param cd_value = {cd > 0 ? cd : unit}
.param cf_value = {cf > 0 ? cf : unit}

* Square cap_cmim sides from 1.5 fF/um2 and 0.04 fF/um of perimeter
.param area_density = 1.5e-3
.param edge_density = 4e-11
.param side_s = {(sqrt(16*edge_density*edge_density + 4*area_density*cs_value) - 4*edge_density)/(2*area_density)}
.param side_c = {(sqrt(16*edge_density*edge_density + 4*area_density*cc_value) - 4*edge_density)/(2*area_density)}
.param side_d = {(sqrt(16*edge_density*edge_density + 4*area_density*cd_value) - 4*edge_density)/(2*area_density)}
.param side_f = {(sqrt(16*edge_density*edge_density + 4*area_density*cf_value) - 4*edge_density)/(2*area_density)}

* Switch widths follow the capacitors, 40 um for 1.05 pF. A 0.6 V
* transmission gate peaks near 2.3 kohm at 40 um when slow and cold, so every
* bottom plate still settles to 0.1% within a phase.
.param wgate = {40u*cf_value/1.05p}
.param wtop = {20u*cf_value/1.05p}

* Gate fingers of 10 um at most, since wider PMOS fingers lose their current
* in the kit's model
.param fingers = {max(1, ceil(wgate/10u - 0.01))}
.param gate_area = {(fingers + 1)/2*wgate/fingers*0.34u}
.param gate_perimeter = {(fingers + 1)*(wgate/fingers + 0.34u)}

* Feedback capacitors
xfeedbackp SUMP OUTP cap_cmim w={side_f} l={side_f}
xfeedbackn SUMN OUTN cap_cmim w={side_f} l={side_f}

* Estimated wire loads
csumwirep SUMP VSS 20f
csumwiren SUMN VSS 20f
coutwirep OUTP VSS 20f
coutwiren OUTN VSS 20f

* Input branch
xsamplep top_sp BP cap_cmim w={side_s} l={side_s}
xsamplen top_sn BN cap_cmim w={side_s} l={side_s}

xinresetp top_sp PS VCMI VSS sg13_lv_nmos w={wtop} l=0.13u as={wtop*0.34u} ad={wtop*0.34u} ps={2*(wtop + 0.34u)} pd={2*(wtop + 0.34u)}
xinresetn top_sn PS VCMI VSS sg13_lv_nmos w={wtop} l=0.13u as={wtop*0.34u} ad={wtop*0.34u} ps={2*(wtop + 0.34u)} pd={2*(wtop + 0.34u)}
xintransp top_sp P2 SUMP VSS sg13_lv_nmos w={wtop} l=0.13u as={wtop*0.34u} ad={wtop*0.34u} ps={2*(wtop + 0.34u)} pd={2*(wtop + 0.34u)}
xintransn top_sn P2 SUMN VSS sg13_lv_nmos w={wtop} l=0.13u as={wtop*0.34u} ad={wtop*0.34u} ps={2*(wtop + 0.34u)} pd={2*(wtop + 0.34u)}

xinshortn BP P2D BN VSS sg13_lv_nmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xinshortp BP P2DB BN VDD sg13_lv_pmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}

* Cross and damping branches, sharing their top plates and top switches
* Damping samples its own output with P and N crossed.
xcrossp top_cdp bottom_cp cap_cmim w={side_c} l={side_c}
xcrossn top_cdn bottom_cn cap_cmim w={side_c} l={side_c}
xdampp top_cdp bottom_dp cap_cmim w={side_d} l={side_d}
xdampn top_cdn bottom_dn cap_cmim w={side_d} l={side_d}

xcdresetp top_cdp P1 VCMI VSS sg13_lv_nmos w={2*wtop} l=0.13u as={2*wtop*0.34u} ad={2*wtop*0.34u} ps={2*(2*wtop + 0.34u)} pd={2*(2*wtop + 0.34u)}
xcdresetn top_cdn P1 VCMI VSS sg13_lv_nmos w={2*wtop} l=0.13u as={2*wtop*0.34u} ad={2*wtop*0.34u} ps={2*(2*wtop + 0.34u)} pd={2*(2*wtop + 0.34u)}
xcdtransp top_cdp P2 SUMP VSS sg13_lv_nmos w={2*wtop} l=0.13u as={2*wtop*0.34u} ad={2*wtop*0.34u} ps={2*(2*wtop + 0.34u)} pd={2*(2*wtop + 0.34u)}
xcdtransn top_cdn P2 SUMN VSS sg13_lv_nmos w={2*wtop} l=0.13u as={2*wtop*0.34u} ad={2*wtop*0.34u} ps={2*(2*wtop + 0.34u)} pd={2*(2*wtop + 0.34u)}

xcrosspn CP P1D bottom_cp VSS sg13_lv_nmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xcrosspp CP P1DB bottom_cp VDD sg13_lv_pmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xcrossnn CN P1D bottom_cn VSS sg13_lv_nmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xcrossnp CN P1DB bottom_cn VDD sg13_lv_pmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}

xdamppn OUTN P1D bottom_dp VSS sg13_lv_nmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xdamppp OUTN P1DB bottom_dp VDD sg13_lv_pmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xdampnn OUTP P1D bottom_dn VSS sg13_lv_nmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xdampnp OUTP P1DB bottom_dn VDD sg13_lv_pmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}

xcrossshortn bottom_cp P2D bottom_cn VSS sg13_lv_nmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xcrossshortp bottom_cp P2DB bottom_cn VDD sg13_lv_pmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xdampshortn bottom_dp P2D bottom_dn VSS sg13_lv_nmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}
xdampshortp bottom_dp P2DB bottom_dn VDD sg13_lv_pmos w={wgate} l=0.13u ng={fingers} as={gate_area} ad={gate_area} ps={gate_perimeter} pd={gate_perimeter}

* Discharge
* Cf keeps the 0.3 V between output and input common modes, so the outputs
* are shorted together and the summing nodes go to VCMI. Shorting each Cf on
* its own would pull the inputs to 0.6 V and starve the tail when slow.
xenableinvn enable_bar ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenableinvp enable_bar ENB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The DAC keeps switching while disabled, so the switches are sized to hold
* the outputs within a few millivolts against its charge when slow.
xclearsump SUMP ENB VCMI VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xclearsumn SUMN ENB VCMI VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xclearoutn OUTP ENB OUTN VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xclearoutp OUTP enable_bar OUTN VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends integrator
