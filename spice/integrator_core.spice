* I-path first integrator core: OTA and the DAC1 and DAC2 unit capacitors, the drawn block

.subckt integrator_core SUMP SUMN OUTP OUTN IBIAS P1 P1B P2 P2B VREF VDD VSS D1TP D1TN D2TP D2TN
+ D1B0P D1B1P D1B2P D1B3P D1B4P D1B5P D1B6P D1B0N D1B1N D1B2N D1B3N D1B4N D1B5N D1B6N
+ D2B0P D2B1P D2B2P D2B3P D2B4P D2B5P D2B6P D2B0N D2B1N D2B2N D2B3N D2B4N D2B5N D2B6N

xota SUMP SUMN OUTP OUTN IBIAS P1 P1B P2 P2B VREF VDD VSS ota stage=1

* DAC1 units, top plate (PLUS) toward the summing node
xd1_0p D1TP D1B0P cap_cmim w=10u l=10u
xd1_0n D1TN D1B0N cap_cmim w=10u l=10u
xd1_1p D1TP D1B1P cap_cmim w=10u l=10u
xd1_1n D1TN D1B1N cap_cmim w=10u l=10u
xd1_2p D1TP D1B2P cap_cmim w=10u l=10u
xd1_2n D1TN D1B2N cap_cmim w=10u l=10u
xd1_3p D1TP D1B3P cap_cmim w=10u l=10u
xd1_3n D1TN D1B3N cap_cmim w=10u l=10u
xd1_4p D1TP D1B4P cap_cmim w=10u l=10u
xd1_4n D1TN D1B4N cap_cmim w=10u l=10u
xd1_5p D1TP D1B5P cap_cmim w=10u l=10u
xd1_5n D1TN D1B5N cap_cmim w=10u l=10u
xd1_6p D1TP D1B6P cap_cmim w=10u l=10u
xd1_6n D1TN D1B6N cap_cmim w=10u l=10u

* DAC2 units
xd2_0p D2TP D2B0P cap_cmim w=10u l=10u
xd2_0n D2TN D2B0N cap_cmim w=10u l=10u
xd2_1p D2TP D2B1P cap_cmim w=10u l=10u
xd2_1n D2TN D2B1N cap_cmim w=10u l=10u
xd2_2p D2TP D2B2P cap_cmim w=10u l=10u
xd2_2n D2TN D2B2N cap_cmim w=10u l=10u
xd2_3p D2TP D2B3P cap_cmim w=10u l=10u
xd2_3n D2TN D2B3N cap_cmim w=10u l=10u
xd2_4p D2TP D2B4P cap_cmim w=10u l=10u
xd2_4n D2TN D2B4N cap_cmim w=10u l=10u
xd2_5p D2TP D2B5P cap_cmim w=10u l=10u
xd2_5n D2TN D2B5N cap_cmim w=10u l=10u
xd2_6p D2TP D2B6P cap_cmim w=10u l=10u
xd2_6n D2TN D2B6N cap_cmim w=10u l=10u

.ends integrator_core
