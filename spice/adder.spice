* Passive adder and thresholds for one path's seven comparators

.subckt adder XP XN AP AN BP BN S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ P1ED P1EDB P2 P2B VREF VCMC VDD VSS

* Each comparator has its own pair of sum nodes, which take X, 2A and B from
* 50 fF units and the threshold from a half unit, so the comparator sees
* only the sign of V - threshold and stays right however far V overloads.

* shared input plates: inputs from P1ED, VREF in P2
* The X plates share the input pins with the first stage's sampler, and
* through the 500 ohm source any current they draw when P1E falls moves the
* sampled input. They therefore track through bootstrapped switches, which
* settle them within a nanosecond of P1ED rising, so when P1E falls they load
* the pins only as a fixed capacitor. 4 um is about 270 ohm when slow.
xinXP XP plate_xp P1ED P1EDB VDD VSS bootstrap_switch width=4u side=11.5u
xrestXPn plate_xp P2 VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestXPp plate_xp P2B VREF VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinAPn plate_ap P1ED AP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinAPp plate_ap P1EDB AP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrestAPn plate_ap P2 VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestAPp plate_ap P2B VREF VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinBPn plate_bp P1ED BP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinBPp plate_bp P1EDB BP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrestBPn plate_bp P2 VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestBPp plate_bp P2B VREF VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinXN XN plate_xn P1ED P1EDB VDD VSS bootstrap_switch width=4u side=11.5u
xrestXNn plate_xn P2 VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestXNp plate_xn P2B VREF VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinANn plate_an P1ED AN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinANp plate_an P1EDB AN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrestANn plate_an P2 VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestANp plate_an P2B VREF VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinBNn plate_bn P1ED BN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinBNp plate_bn P1EDB BN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrestBNn plate_bn P2 VREF VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrestBNp plate_bn P2B VREF VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* threshold ladder, 0.6/7 V steps with half steps at both ends
* tap j sits at VREF/2 + (4 - j) VREF/7, about 20 uA from VREF
xrtop VREF tap1 VSS rppd w=1u l=3.8u
xr1 tap1 tap2 VSS rppd w=1u l=8.4u
xr2 tap2 tap3 VSS rppd w=1u l=8.4u
xr3 tap3 tap4 VSS rppd w=1u l=8.4u
xr4 tap4 tap5 VSS rppd w=1u l=8.4u
xr5 tap5 tap6 VSS rppd w=1u l=8.4u
xr6 tap6 tap7 VSS rppd w=1u l=8.4u
xrbottom tap7 VSS VSS rppd w=1u l=3.8u
xdecouple1 tap1 VSS cap_cmim w=20u l=20u
xdecouple2 tap2 VSS cap_cmim w=20u l=20u
xdecouple3 tap3 VSS cap_cmim w=20u l=20u
xdecouple4 tap4 VSS cap_cmim w=20u l=20u
xdecouple5 tap5 VSS cap_cmim w=20u l=20u
xdecouple6 tap6 VSS cap_cmim w=20u l=20u
xdecouple7 tap7 VSS cap_cmim w=20u l=20u

* comparator 1: threshold (2*1 - 8)/7 of full scale
xux1P S1P plate_xp cap_cmim w=5.77u l=5.77u
xua1P1 S1P plate_ap cap_cmim w=5.77u l=5.77u
xua1P2 S1P plate_ap cap_cmim w=5.77u l=5.77u
xub1P S1P plate_bp cap_cmim w=5.77u l=5.77u
xut1P S1P thr1p cap_cmim w=4.05u l=4.05u
xthr1Prestn thr1p P2 tap7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr1Prestp thr1p P2B tap7 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr1Pstepn thr1p P1ED tap1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr1Pstepp thr1p P1EDB tap1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset1P S1P P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xux1N S1N plate_xn cap_cmim w=5.77u l=5.77u
xua1N1 S1N plate_an cap_cmim w=5.77u l=5.77u
xua1N2 S1N plate_an cap_cmim w=5.77u l=5.77u
xub1N S1N plate_bn cap_cmim w=5.77u l=5.77u
xut1N S1N thr1n cap_cmim w=4.05u l=4.05u
xthr1Nrestn thr1n P2 tap1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr1Nrestp thr1n P2B tap1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr1Nstepn thr1n P1ED tap7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr1Nstepp thr1n P1EDB tap7 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset1N S1N P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator 2: threshold (2*2 - 8)/7 of full scale
xux2P S2P plate_xp cap_cmim w=5.77u l=5.77u
xua2P1 S2P plate_ap cap_cmim w=5.77u l=5.77u
xua2P2 S2P plate_ap cap_cmim w=5.77u l=5.77u
xub2P S2P plate_bp cap_cmim w=5.77u l=5.77u
xut2P S2P thr2p cap_cmim w=4.05u l=4.05u
xthr2Prestn thr2p P2 tap6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr2Prestp thr2p P2B tap6 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr2Pstepn thr2p P1ED tap2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr2Pstepp thr2p P1EDB tap2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset2P S2P P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xux2N S2N plate_xn cap_cmim w=5.77u l=5.77u
xua2N1 S2N plate_an cap_cmim w=5.77u l=5.77u
xua2N2 S2N plate_an cap_cmim w=5.77u l=5.77u
xub2N S2N plate_bn cap_cmim w=5.77u l=5.77u
xut2N S2N thr2n cap_cmim w=4.05u l=4.05u
xthr2Nrestn thr2n P2 tap2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr2Nrestp thr2n P2B tap2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr2Nstepn thr2n P1ED tap6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr2Nstepp thr2n P1EDB tap6 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset2N S2N P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator 3: threshold (2*3 - 8)/7 of full scale
xux3P S3P plate_xp cap_cmim w=5.77u l=5.77u
xua3P1 S3P plate_ap cap_cmim w=5.77u l=5.77u
xua3P2 S3P plate_ap cap_cmim w=5.77u l=5.77u
xub3P S3P plate_bp cap_cmim w=5.77u l=5.77u
xut3P S3P thr3p cap_cmim w=4.05u l=4.05u
xthr3Prestn thr3p P2 tap5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr3Prestp thr3p P2B tap5 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr3Pstepn thr3p P1ED tap3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr3Pstepp thr3p P1EDB tap3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset3P S3P P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xux3N S3N plate_xn cap_cmim w=5.77u l=5.77u
xua3N1 S3N plate_an cap_cmim w=5.77u l=5.77u
xua3N2 S3N plate_an cap_cmim w=5.77u l=5.77u
xub3N S3N plate_bn cap_cmim w=5.77u l=5.77u
xut3N S3N thr3n cap_cmim w=4.05u l=4.05u
xthr3Nrestn thr3n P2 tap3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr3Nrestp thr3n P2B tap3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr3Nstepn thr3n P1ED tap5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr3Nstepp thr3n P1EDB tap5 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset3N S3N P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator 4: threshold (2*4 - 8)/7 of full scale
xux4P S4P plate_xp cap_cmim w=5.77u l=5.77u
xua4P1 S4P plate_ap cap_cmim w=5.77u l=5.77u
xua4P2 S4P plate_ap cap_cmim w=5.77u l=5.77u
xub4P S4P plate_bp cap_cmim w=5.77u l=5.77u
xut4P S4P thr4p cap_cmim w=4.05u l=4.05u
xthr4Prestn thr4p P2 tap4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr4Prestp thr4p P2B tap4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr4Pstepn thr4p P1ED tap4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr4Pstepp thr4p P1EDB tap4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset4P S4P P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xux4N S4N plate_xn cap_cmim w=5.77u l=5.77u
xua4N1 S4N plate_an cap_cmim w=5.77u l=5.77u
xua4N2 S4N plate_an cap_cmim w=5.77u l=5.77u
xub4N S4N plate_bn cap_cmim w=5.77u l=5.77u
xut4N S4N thr4n cap_cmim w=4.05u l=4.05u
xthr4Nrestn thr4n P2 tap4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr4Nrestp thr4n P2B tap4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr4Nstepn thr4n P1ED tap4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr4Nstepp thr4n P1EDB tap4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset4N S4N P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator 5: threshold (2*5 - 8)/7 of full scale
xux5P S5P plate_xp cap_cmim w=5.77u l=5.77u
xua5P1 S5P plate_ap cap_cmim w=5.77u l=5.77u
xua5P2 S5P plate_ap cap_cmim w=5.77u l=5.77u
xub5P S5P plate_bp cap_cmim w=5.77u l=5.77u
xut5P S5P thr5p cap_cmim w=4.05u l=4.05u
xthr5Prestn thr5p P2 tap3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr5Prestp thr5p P2B tap3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr5Pstepn thr5p P1ED tap5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr5Pstepp thr5p P1EDB tap5 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset5P S5P P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xux5N S5N plate_xn cap_cmim w=5.77u l=5.77u
xua5N1 S5N plate_an cap_cmim w=5.77u l=5.77u
xua5N2 S5N plate_an cap_cmim w=5.77u l=5.77u
xub5N S5N plate_bn cap_cmim w=5.77u l=5.77u
xut5N S5N thr5n cap_cmim w=4.05u l=4.05u
xthr5Nrestn thr5n P2 tap5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr5Nrestp thr5n P2B tap5 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr5Nstepn thr5n P1ED tap3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr5Nstepp thr5n P1EDB tap3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset5N S5N P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator 6: threshold (2*6 - 8)/7 of full scale
xux6P S6P plate_xp cap_cmim w=5.77u l=5.77u
xua6P1 S6P plate_ap cap_cmim w=5.77u l=5.77u
xua6P2 S6P plate_ap cap_cmim w=5.77u l=5.77u
xub6P S6P plate_bp cap_cmim w=5.77u l=5.77u
xut6P S6P thr6p cap_cmim w=4.05u l=4.05u
xthr6Prestn thr6p P2 tap2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr6Prestp thr6p P2B tap2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr6Pstepn thr6p P1ED tap6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr6Pstepp thr6p P1EDB tap6 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset6P S6P P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xux6N S6N plate_xn cap_cmim w=5.77u l=5.77u
xua6N1 S6N plate_an cap_cmim w=5.77u l=5.77u
xua6N2 S6N plate_an cap_cmim w=5.77u l=5.77u
xub6N S6N plate_bn cap_cmim w=5.77u l=5.77u
xut6N S6N thr6n cap_cmim w=4.05u l=4.05u
xthr6Nrestn thr6n P2 tap6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr6Nrestp thr6n P2B tap6 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr6Nstepn thr6n P1ED tap2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr6Nstepp thr6n P1EDB tap2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset6N S6N P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator 7: threshold (2*7 - 8)/7 of full scale
xux7P S7P plate_xp cap_cmim w=5.77u l=5.77u
xua7P1 S7P plate_ap cap_cmim w=5.77u l=5.77u
xua7P2 S7P plate_ap cap_cmim w=5.77u l=5.77u
xub7P S7P plate_bp cap_cmim w=5.77u l=5.77u
xut7P S7P thr7p cap_cmim w=4.05u l=4.05u
xthr7Prestn thr7p P2 tap1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr7Prestp thr7p P2B tap1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr7Pstepn thr7p P1ED tap7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr7Pstepp thr7p P1EDB tap7 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset7P S7P P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xux7N S7N plate_xn cap_cmim w=5.77u l=5.77u
xua7N1 S7N plate_an cap_cmim w=5.77u l=5.77u
xua7N2 S7N plate_an cap_cmim w=5.77u l=5.77u
xub7N S7N plate_bn cap_cmim w=5.77u l=5.77u
xut7N S7N thr7n cap_cmim w=4.05u l=4.05u
xthr7Nrestn thr7n P2 tap7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr7Nrestp thr7n P2B tap7 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xthr7Nstepn thr7n P1ED tap1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthr7Nstepp thr7n P1EDB tap1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset7N S7N P2 VCMC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends adder
