* Start-up from a supply ramp, synapse 0 full scale settling
* The probes name the schematic's four dump switches of synapse 0; tools/startup.py swaps in the devices
* that it finds by their nets.
.include benches/neuron_bench.inc

* Both the supply and the bias current come up over the ramp time. While rst_n is low the logic
* holds code0 at 15 with sel0 off, so synapse 0 dumps its whole full-scale current.
.param ramp = 5u
.csparam ramp = {ramp}
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias ibias 0 pwl(0 0 {ramp} {ibias})
rbias ibias 0 1g
vrstn rst_n 0 0
xload trim_load pin level=0
xti trim_in3 trim_in2 trim_in1 trim_in0 trim_pins code=0
xl2 leak2 pin level=0
xl1 leak1 pin level=0
xl0 leak0 pin level=0
xev0 ev0 pin level=0
xev1 ev1 pin level=0
xev2 ev2 pin level=0
xev3 ev3 pin level=0
xev4 ev4 pin level=0
xev5 ev5 pin level=0
xev6 ev6 pin level=0
xev7 ev7 pin level=0
xw03 w0_3 pin level=0
xw02 w0_2 pin level=0
xw01 w0_1 pin level=0
xw00 w0_0 pin level=0
xwk w1_3 w1_2 w1_1 w1_0 w2_3 w2_2 w2_1 w2_0 w3_3 w3_2 w3_1 w3_0 w4_3 w4_2 w4_1 w4_0
+ w5_3 w5_2 w5_1 w5_0 w6_3 w6_2 w6_1 w6_0 w7_3 w7_2 w7_1 w7_0 weights level=0

.option method=gear reltol=1e-4
.save v(vdd) v(mem) v(ibias) v(xn.vcp)
+ @n.xn.xcore.xdac0.xsd0.nsg13_lv_nmos[ids] @n.xn.xcore.xdac0.xsd1.nsg13_lv_nmos[ids]
+ @n.xn.xcore.xdac0.xsd2.nsg13_lv_nmos[ids] @n.xn.xcore.xdac0.xsd3.nsg13_lv_nmos[ids]
.tran 20n 100u 0 200n uic
.control
run

* full scale is the sum of the four dump switches
let ifs = abs(@n.xn.xcore.xdac0.xsd0.nsg13_lv_nmos[ids]) + abs(@n.xn.xcore.xdac0.xsd1.nsg13_lv_nmos[ids])
+ + abs(@n.xn.xcore.xdac0.xsd2.nsg13_lv_nmos[ids]) + abs(@n.xn.xcore.xdac0.xsd3.nsg13_lv_nmos[ids])
let ifinal = ifs[length(ifs) - 1]
let error = abs(ifs/ifinal - 1)
meas tran t_settle when error=0.003 cross=last
let settle_us = (t_settle - $&ramp)*1e6
let ifs_na = ifinal*1e9
echo full scale at the end $&ifs_na nA
echo settle_us = $&settle_us
.endc
.end
