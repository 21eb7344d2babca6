* Sign-magnitude gain trim on DAC2

.subckt trim TOPP TOPN B0P B1P B2P B3P B4P B5P B6P B0N B1N B2N B3N B4N B5N B6N
+ T0 T1 T2 T3 T4 T5 P1 P1B VREFH VCMI VDD VSS

* The bottom plate (MINUS) of every Cm faces X, so that its substrate
* parasitic adds to C_X, which is code-independent, and not to a top plate.

* Every Cm is a 1.19 um square cap_cmim, sized for the reach that the first
* integrator receives, whose OTA loses gain at the end of its output swing:
* 1.04% or more with steps of 0.038% or less at every corner (trimread bench).

* P side: XP follows the seven bottom plates
xc0p B0P XP cap_cmim w=1.19u l=1.19u
xc1p B1P XP cap_cmim w=1.19u l=1.19u
xc2p B2P XP cap_cmim w=1.19u l=1.19u
xc3p B3P XP cap_cmim w=1.19u l=1.19u
xc4p B4P XP cap_cmim w=1.19u l=1.19u
xc5p B5P XP cap_cmim w=1.19u l=1.19u
xc6p B6P XP cap_cmim w=1.19u l=1.19u

* P side: magnitude units, 2^i Cm for bit i
xm0_0p F0P XP cap_cmim w=1.19u l=1.19u
xm1_0p F1P XP cap_cmim w=1.19u l=1.19u
xm1_1p F1P XP cap_cmim w=1.19u l=1.19u
xm2_0p F2P XP cap_cmim w=1.19u l=1.19u
xm2_1p F2P XP cap_cmim w=1.19u l=1.19u
xm2_2p F2P XP cap_cmim w=1.19u l=1.19u
xm2_3p F2P XP cap_cmim w=1.19u l=1.19u
xm3_0p F3P XP cap_cmim w=1.19u l=1.19u
xm3_1p F3P XP cap_cmim w=1.19u l=1.19u
xm3_2p F3P XP cap_cmim w=1.19u l=1.19u
xm3_3p F3P XP cap_cmim w=1.19u l=1.19u
xm3_4p F3P XP cap_cmim w=1.19u l=1.19u
xm3_5p F3P XP cap_cmim w=1.19u l=1.19u
xm3_6p F3P XP cap_cmim w=1.19u l=1.19u
xm3_7p F3P XP cap_cmim w=1.19u l=1.19u
xm4_0p F4P XP cap_cmim w=1.19u l=1.19u
xm4_1p F4P XP cap_cmim w=1.19u l=1.19u
xm4_2p F4P XP cap_cmim w=1.19u l=1.19u
xm4_3p F4P XP cap_cmim w=1.19u l=1.19u
xm4_4p F4P XP cap_cmim w=1.19u l=1.19u
xm4_5p F4P XP cap_cmim w=1.19u l=1.19u
xm4_6p F4P XP cap_cmim w=1.19u l=1.19u
xm4_7p F4P XP cap_cmim w=1.19u l=1.19u
xm4_8p F4P XP cap_cmim w=1.19u l=1.19u
xm4_9p F4P XP cap_cmim w=1.19u l=1.19u
xm4_10p F4P XP cap_cmim w=1.19u l=1.19u
xm4_11p F4P XP cap_cmim w=1.19u l=1.19u
xm4_12p F4P XP cap_cmim w=1.19u l=1.19u
xm4_13p F4P XP cap_cmim w=1.19u l=1.19u
xm4_14p F4P XP cap_cmim w=1.19u l=1.19u
xm4_15p F4P XP cap_cmim w=1.19u l=1.19u

* P side: far plates to the sign node or to VCMI
xs0p F0P T0 SP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz0p F0P T0B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1p F1P T1 SP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz1p F1P T1B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2p F2P T2 SP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz2p F2P T2B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3p F3P T3 SP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz3p F3P T3B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4p F4P T4 SP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz4p F4P T4B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* P side: sign, own top plate with T5 low
xop SP T5B TOPP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxp SP T5 TOPN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* P side: reset of XP in P1, 11 kohm at slow against a 29 ns phase
xrp XP P1 VREFH VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire load: XP runs past 38 Cm units, with their plate to substrate
cwp XP VSS 5f

* N side: XN follows the seven bottom plates
xc0n B0N XN cap_cmim w=1.19u l=1.19u
xc1n B1N XN cap_cmim w=1.19u l=1.19u
xc2n B2N XN cap_cmim w=1.19u l=1.19u
xc3n B3N XN cap_cmim w=1.19u l=1.19u
xc4n B4N XN cap_cmim w=1.19u l=1.19u
xc5n B5N XN cap_cmim w=1.19u l=1.19u
xc6n B6N XN cap_cmim w=1.19u l=1.19u

* N side: magnitude units, 2^i Cm for bit i
xm0_0n F0N XN cap_cmim w=1.19u l=1.19u
xm1_0n F1N XN cap_cmim w=1.19u l=1.19u
xm1_1n F1N XN cap_cmim w=1.19u l=1.19u
xm2_0n F2N XN cap_cmim w=1.19u l=1.19u
xm2_1n F2N XN cap_cmim w=1.19u l=1.19u
xm2_2n F2N XN cap_cmim w=1.19u l=1.19u
xm2_3n F2N XN cap_cmim w=1.19u l=1.19u
xm3_0n F3N XN cap_cmim w=1.19u l=1.19u
xm3_1n F3N XN cap_cmim w=1.19u l=1.19u
xm3_2n F3N XN cap_cmim w=1.19u l=1.19u
xm3_3n F3N XN cap_cmim w=1.19u l=1.19u
xm3_4n F3N XN cap_cmim w=1.19u l=1.19u
xm3_5n F3N XN cap_cmim w=1.19u l=1.19u
xm3_6n F3N XN cap_cmim w=1.19u l=1.19u
xm3_7n F3N XN cap_cmim w=1.19u l=1.19u
xm4_0n F4N XN cap_cmim w=1.19u l=1.19u
xm4_1n F4N XN cap_cmim w=1.19u l=1.19u
xm4_2n F4N XN cap_cmim w=1.19u l=1.19u
xm4_3n F4N XN cap_cmim w=1.19u l=1.19u
xm4_4n F4N XN cap_cmim w=1.19u l=1.19u
xm4_5n F4N XN cap_cmim w=1.19u l=1.19u
xm4_6n F4N XN cap_cmim w=1.19u l=1.19u
xm4_7n F4N XN cap_cmim w=1.19u l=1.19u
xm4_8n F4N XN cap_cmim w=1.19u l=1.19u
xm4_9n F4N XN cap_cmim w=1.19u l=1.19u
xm4_10n F4N XN cap_cmim w=1.19u l=1.19u
xm4_11n F4N XN cap_cmim w=1.19u l=1.19u
xm4_12n F4N XN cap_cmim w=1.19u l=1.19u
xm4_13n F4N XN cap_cmim w=1.19u l=1.19u
xm4_14n F4N XN cap_cmim w=1.19u l=1.19u
xm4_15n F4N XN cap_cmim w=1.19u l=1.19u

* N side: far plates to the sign node or to VCMI
xs0n F0N T0 SN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz0n F0N T0B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1n F1N T1 SN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz1n F1N T1B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2n F2N T2 SN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz2n F2N T2B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3n F3N T3 SN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz3n F3N T3B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs4n F4N T4 SN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xz4n F4N T4B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* N side: sign, own top plate with T5 low
xon SN T5B TOPN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxn SN T5 TOPP VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* N side: reset of XN in P1, 11 kohm at slow against a 29 ns phase
xrn XN P1 VREFH VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire load: XN runs past 38 Cm units, with their plate to substrate
cwn XN VSS 5f

* trim pin inverters
xni0 T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi0 T0B T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni1 T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi1 T1B T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni2 T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi2 T2B T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni3 T3B T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi3 T3B T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni4 T4B T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi4 T4B T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni5 T5B T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi5 T5B T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends trim
