bias op
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include spice/bias.spice
.temp 85
vdd vdd 0 1.2
ven en 0 1.2
vref vref 0 0.6
xb en vref ib1 ib2 ib3 ib4 vcmi vrefh vcmc vdd 0 bias
va1 vdd a1 0
va2 vdd a2 0
va3 vdd a3 0
va4 vdd a4 0
xd1 ib1 ib1 a1 a1 sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2 ib2 ib2 a2 a2 sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd3 ib3 ib3 a3 a3 sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd4 ib4 ib4 a4 a4 sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.control
set num_threads=1
op
let iout = i(va1)*1e6
let itot = -i(vdd)*1e6
echo RESULT $&iout $&itot 
.endc
.end
