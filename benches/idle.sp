* Static supply current with no events, code 8 loaded
.include benches/neuron_bench.inc
* supply and bias ramp over 5 us and the run starts from the ramp (uic); rst_n low for 50 us
* The average starts at 65 us, after ready (61 us) and once the bias has settled.
vvdd vdd 0 pwl(0 0 5u {vdd})
* bias sink with a finite output resistance
ibias ibias 0 pwl(0 0 5u {ibias})
rbias ibias 0 1g

vrstn rstn_src 0 pwl(0 0 50.25u 0 50.252u {vdd})
rrstn rstn_src rst_n 1k
crstn rst_n 0 10f
xload trim_load pin level={vdd}
xti trim_in3 trim_in2 trim_in1 trim_in0 trim_pins code=8
xl2 leak2 pin level=0
xl1 leak1 pin level=0
xl0 leak0 pin level=0

* no events, every weight at full scale
xev0 ev0 pin level=0
xev1 ev1 pin level=0
xev2 ev2 pin level=0
xev3 ev3 pin level=0
xev4 ev4 pin level=0
xev5 ev5 pin level=0
xev6 ev6 pin level=0
xev7 ev7 pin level=0
xw03 w0_3 pin level={vdd}
xw02 w0_2 pin level={vdd}
xw01 w0_1 pin level={vdd}
xw00 w0_0 pin level={vdd}
xwk w1_3 w1_2 w1_1 w1_0 w2_3 w2_2 w2_1 w2_0 w3_3 w3_2 w3_1 w3_0 w4_3 w4_2 w4_1 w4_0
+ w5_3 w5_2 w5_1 w5_0 w6_3 w6_2 w6_1 w6_0 w7_3 w7_2 w7_1 w7_0 weights level={vdd}

.option method=gear reltol=1e-4
.tran 10n 75u 0 50n uic
.control
run
* the clock keeps running, so average over whole cycles once ready
meas tran i_avg avg i(vvdd) from=65u to=75u
let idd_ua = -i_avg*1e6
echo idd_ua = $&idd_ua
.endc
.end
