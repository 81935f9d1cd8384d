* Charge per spike at a trim code loaded through trim_in from the first reset, with no search
.include benches/neuron_bench.inc
* The supply and the bias current come up over 5 us and the run starts from that ramp (uic),
* as in the trim deck. rst_n stays low for 50 us, as the datasheet asks, because the no-input
* current in vrst is still 35% high 25 us after the ramp and is within 0.2% of its final value by 55 us.
vvdd vdd 0 pwl(0 0 5u {vdd})
* bias sink with a finite output resistance
ibias ibias 0 pwl(0 0 5u {ibias})
rbias ibias 0 1g

vrstn rstn_src 0 pwl(0 0 50.25u 0 50.252u {vdd})
rrstn rstn_src rst_n 1k
crstn rst_n 0 10f

* trim_load is high from the start, so the reset loads loadcode and the logic goes straight to
* ready without a search
xload trim_load pin level={vdd}
.param loadcode = 8
xti trim_in3 trim_in2 trim_in1 trim_in0 trim_pins code={loadcode}

* leak off, as in the trim deck's charge measurement
xl2 leak2 pin level=0
xl1 leak1 pin level=0
xl0 leak0 pin level=0

* synapse 0 held on at code 2 after a quiet stretch once ready, the others idle at full weight
vev0 ev0_src 0 pwl(0 0 66u 0 66.002u {vdd})
rev0 ev0_src ev0 1k
cev0 ev0 0 10f

* three events of weight 15 on synapse 1 bring the first spike early, as in the trim deck
vev1 ev1_src 0 pwl(0 0 66.5u 0 66.502u {vdd} 69.5u {vdd} 69.502u 0)
rev1 ev1_src ev1 1k
cev1 ev1 0 10f
xev2 ev2 pin level=0
xev3 ev3 pin level=0
xev4 ev4 pin level=0
xev5 ev5 pin level=0
xev6 ev6 pin level=0
xev7 ev7 pin level=0
xw03 w0_3 pin level=0
xw02 w0_2 pin level=0
xw01 w0_1 pin level={vdd}
xw00 w0_0 pin level=0
xwk w1_3 w1_2 w1_1 w1_0 w2_3 w2_2 w2_1 w2_0 w3_3 w3_2 w3_1 w3_0 w4_3 w4_2 w4_1 w4_0
+ w5_3 w5_2 w5_1 w5_0 w6_3 w6_2 w6_1 w6_0 w7_3 w7_2 w7_1 w7_0 weights level={vdd}

.option method=gear reltol=1e-4
.save v(vdd) v(ready) v(spike) v(xn.rst) v(trim3) v(trim2) v(trim1) v(trim0) vvrst#branch
.tran 10n 118u 0 50n uic
.control
run
* the supply ramps from zero, so logic levels are read against its final value
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = vsup/2
meas tran t_ready when v(ready)=$&half rise=1
meas tran trim3 find v(trim3) at=$&t_ready
meas tran trim2 find v(trim2) at=$&t_ready
meas tran trim1 find v(trim1) at=$&t_ready
meas tran trim0 find v(trim0) at=$&t_ready
* no-input current in vrst over the quiet stretch, then one whole spike period at code 2
let t_quiet = t_ready + 1e-6
meas tran i_rest avg i(vvrst) from=$&t_quiet to=65.5u
meas tran t_spike1 when v(spike)=$&half rise=1 td=$&t_ready
meas tran t_spike2 when v(spike)=$&half rise=2 td=$&t_ready
meas tran t_release when v(xn.rst)=$&half fall=1 td=$&t_spike1
meas tran i_period avg i(vvrst) from=$&t_spike1 to=$&t_spike2

let held_code = floor((8*trim3 + 4*trim2 + 2*trim1 + trim0)/vsup + 0.5)
let qspike_held_pc = (i_period - i_rest)*(t_spike2 - t_release)*1e12
let ready_us = t_ready*1e6
echo held_code = $&held_code
echo ready_us = $&ready_us
echo qspike_held_pc = $&qspike_held_pc
.endc
.end
