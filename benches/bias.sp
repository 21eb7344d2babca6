bias start-up from supply ramps and an enable toggle
.subckt ota_bias_input PIN VDD stage=1
.param scale = {1 - (stage - 1)*0.5}
.param width = {256u*scale + 16u}
.param fingers = {32*scale + 2}
xdiode PIN PIN VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xgates VDD PIN VDD VDD sg13_lv_pmos w={width} l=0.5u ng={fingers}  as={width*0.19u} ad={width*0.19u} ps={width + fingers*0.38u} pd={width + fingers*0.38u}
.ends ota_bias_input
vfast supply_fast 0 pwl(0 0 1u 0 2u {vdd})
vslow supply_slow 0 pwl(0 0 1u 0 101u {vdd})
vsteady supply_steady 0 {vdd}
venable enable 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 6u 0 6.001u {vdd})
vreference vref 0 {vref}
vreferencesupply supply_steady reference_supply 0
xfast supply_fast vref fast_1i fast_1q fast_2i fast_2q fast_vcmi fast_vrefh fast_vcmc supply_fast 0 bias
vsensefast1i fast_1i_load fast_1i 0
vsensefast1q fast_1q_load fast_1q 0
vsensefast2i fast_2i_load fast_2i 0
vsensefast2q fast_2q_load fast_2q 0
xloadfast1i fast_1i_load supply_fast ota_bias_input stage=1
xloadfast1q fast_1q_load supply_fast ota_bias_input stage=1
xloadfast2i fast_2i_load supply_fast ota_bias_input stage=2
xloadfast2q fast_2q_load supply_fast ota_bias_input stage=2
xslow supply_slow vref slow_1i slow_1q slow_2i slow_2q slow_vcmi slow_vrefh slow_vcmc supply_slow 0 bias
vsenseslow1i slow_1i_load slow_1i 0
vsenseslow1q slow_1q_load slow_1q 0
vsenseslow2i slow_2i_load slow_2i 0
vsenseslow2q slow_2q_load slow_2q 0
xloadslow1i slow_1i_load supply_slow ota_bias_input stage=1
xloadslow1q slow_1q_load supply_slow ota_bias_input stage=1
xloadslow2i slow_2i_load supply_slow ota_bias_input stage=2
xloadslow2q slow_2q_load supply_slow ota_bias_input stage=2
xtoggle enable vref toggle_1i toggle_1q toggle_2i toggle_2q toggle_vcmi toggle_vrefh toggle_vcmc supply_steady 0 bias
vsensetoggle1i toggle_1i_load toggle_1i 0
vsensetoggle1q toggle_1q_load toggle_1q 0
vsensetoggle2i toggle_2i_load toggle_2i 0
vsensetoggle2q toggle_2q_load toggle_2q 0
xloadtoggle1i toggle_1i_load supply_steady ota_bias_input stage=1
xloadtoggle1q toggle_1q_load supply_steady ota_bias_input stage=1
xloadtoggle2i toggle_2i_load supply_steady ota_bias_input stage=2
xloadtoggle2q toggle_2q_load supply_steady ota_bias_input stage=2
* Power-up as in the modulator: supply, VREF through the bench driver's 5 ohm
* and 10 nF, and EN ramp together in 10 ns, so the common-mode dividers start
* from zero too
vpowerup supply_powerup 0 pwl(0 0 1u 0 1.01u {vdd})
vpowerupreference powerup_vref_source 0 pwl(0 0 1u 0 1.01u {vref})
rpowerupreference powerup_vref_source powerup_vref 5
cpowerupreference powerup_vref 0 10n
xpowerup supply_powerup powerup_vref powerup_1i powerup_1q powerup_2i powerup_2q powerup_vcmi powerup_vrefh powerup_vcmc supply_powerup 0 bias
xloadpowerup1i powerup_1i supply_powerup ota_bias_input stage=1
xloadpowerup1q powerup_1q supply_powerup ota_bias_input stage=1
xloadpowerup2i powerup_2i supply_powerup ota_bias_input stage=2
xloadpowerup2q powerup_2q supply_powerup ota_bias_input stage=2
xreference reference_supply vref reference_1i reference_1q reference_2i reference_2q  reference_vcmi reference_vrefh reference_vcmc reference_supply 0 bias
iforce xreference.pmos_gate 0 pwl(0 20u 1u 20u 2u 0)
vsensereference1i reference_1i_load reference_1i 0
vsensereference1q reference_1q_load reference_1q 0
vsensereference2i reference_2i_load reference_2i 0
vsensereference2q reference_2q_load reference_2q 0
xloadreference1i reference_1i_load supply_steady ota_bias_input stage=1
xloadreference1q reference_1q_load supply_steady ota_bias_input stage=1
xloadreference2i reference_2i_load supply_steady ota_bias_input stage=2
xloadreference2q reference_2q_load supply_steady ota_bias_input stage=2
.control
set num_threads=1
save v(supply_fast) v(supply_slow) v(enable) v(supply_powerup) v(powerup_vcmi) v(powerup_vrefh) v(powerup_vcmc) v(reference_vcmi) v(reference_vrefh) v(reference_vcmc)  i(vreferencesupply)  i(vsensefast1i) i(vsensefast1q) i(vsensefast2i) i(vsensefast2q)  i(vsenseslow1i) i(vsenseslow1q) i(vsenseslow2i) i(vsenseslow2q)  i(vsensetoggle1i) i(vsensetoggle1q) i(vsensetoggle2i) i(vsensetoggle2q)  i(vsensereference1i) i(vsensereference1q) i(vsensereference2i) i(vsensereference2q)
tran 20n 111u 0 50n
let reference_supply_current = i(vreferencesupply)
let fast_1i = i(vsensefast1i)
let fast_1q = i(vsensefast1q)
let fast_2i = i(vsensefast2i)
let fast_2q = i(vsensefast2q)
let slow_1i = i(vsenseslow1i)
let slow_1q = i(vsenseslow1q)
let slow_2i = i(vsenseslow2i)
let slow_2q = i(vsenseslow2q)
let toggle_1i = i(vsensetoggle1i)
let toggle_1q = i(vsensetoggle1q)
let toggle_2i = i(vsensetoggle2i)
let toggle_2q = i(vsensetoggle2q)
let reference_1i = i(vsensereference1i)
let reference_1q = i(vsensereference1q)
let reference_2i = i(vsensereference2i)
let reference_2q = i(vsensereference2q)
set wr_singlescale
set wr_vecnames
wrdata startup.txt supply_fast supply_slow enable supply_powerup powerup_vcmi powerup_vrefh powerup_vcmc reference_vcmi reference_vrefh reference_vcmc  reference_supply_current fast_1i fast_1q fast_2i fast_2q slow_1i slow_1q slow_2i slow_2q  toggle_1i toggle_1q toggle_2i toggle_2q reference_1i reference_1q reference_2i reference_2q
.endc
.end
