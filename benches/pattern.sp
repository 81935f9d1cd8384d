* 100-event pattern on the whole neuron, leak on
.include benches/neuron_bench.inc
.include tests/cases/pattern.inc
* supply and bias ramp over 5 us and the run starts from the ramp (uic); rst_n low for 50 us
vvdd vdd 0 pwl(0 0 5u {vdd})
* bias sink with a finite output resistance
ibias ibias 0 pwl(0 0 5u {ibias})
rbias ibias 0 1g

vrstn rstn_src 0 pwl(0 0 50.25u 0 50.252u {vdd})
rrstn rstn_src rst_n 1k
crstn rst_n 0 10f

* The code is loaded through trim_in rather than searched, since the count is compared with
* the model at the code the transistors run. The trim deck runs the search at every corner.
xload trim_load pin level={vdd}
.param loadcode = 8
xti trim_in3 trim_in2 trim_in1 trim_in0 trim_pins code={loadcode}

.option method=gear reltol=1e-4
.save v(vdd) v(spike) v(ready) v(mem) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 10n 215u 0 50n uic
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
let trim_code = floor((8*trim3 + 4*trim2 + 2*trim1 + trim0)/vsup + 0.5)

* rising spike edges after ready
* Edges are found on the whole run and then kept from ready on. At ss_cold the spike output is still high at
* ready from the supply ramp, and gating the level by ready first counted that as a spike.
let high = v(spike) gt half
let points = length(high)
let rises = ((high[1,points - 1] - high[0,points - 2]) gt 0.5) * (time[1,points - 1] gt t_ready)
let spike_count = floor(mean(rises)*(points - 1) + 0.5)
echo trim_code = $&trim_code
echo spike_count = $&spike_count
.endc
.end
