* Second-stage input switch: a transmission gate on the first stage's output

.subckt input_gate IN OUT CLK CLKB VDD VSS width=9.5u

* 9.5 um a side for the 250 fF second-stage input capacitor, scaled from
* 40 um for 1.05 pF: a 0.6 V gate peaks near 2.3 kohm at 40 um when slow and
* cold, so the plate settles to 0.1% within a phase. The first stage's
* output swings only a few hundred millivolts about 0.6 V and its third
* harmonic is shaped by the loop, so this stage needs no bootstrap.
xn IN CLK OUT VSS sg13_lv_nmos w={width} l=0.13u as={width*0.34u} ad={width*0.34u} ps={2*(width + 0.34u)} pd={2*(width + 0.34u)}
xp IN CLKB OUT VDD sg13_lv_pmos w={width} l=0.13u as={width*0.34u} ad={width*0.34u} ps={2*(width + 0.34u)} pd={2*(width + 0.34u)}

.ends input_gate
