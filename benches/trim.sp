* Trim search and charge per spike, whole neuron with its logic
.include benches/neuron_bench.inc
* The supply and the bias current come up over 5 us and the run starts from that ramp (uic),
* as a chip does, so no operating point is solved. rst_n is released at 50.25 us, the datasheet's
* wait, and the search starts 6 cycles later once spike has been low for 4 of them.
vvdd vdd 0 pwl(0 0 5u {vdd})
* bias sink with a finite output resistance
ibias ibias 0 pwl(0 0 5u {ibias})
rbias ibias 0 1g

* first reset releases the search, the second loads a stored code through trim_in
vrstn rstn_src 0 pwl(0 0 50.25u 0 50.252u {vdd} 159.25u {vdd} 159.252u 0 161.25u 0 161.252u {vdd})
rrstn rstn_src rst_n 1k
crstn rst_n 0 10f
vload load_src 0 pwl(0 0 157u 0 157.002u {vdd})
rload load_src trim_load 1k
cload trim_load 0 10f
.param loadcode = 8
xti trim_in3 trim_in2 trim_in1 trim_in0 trim_pins code={loadcode}

* leak pins at 7 through the search, off for the charge measurement
vleak leak_src 0 pwl(0 {vdd} 106u {vdd} 106.002u 0)
rleak2 leak_src leak2 1k
rleak1 leak_src leak1 1k
rleak0 leak_src leak0 1k

* synapse 0 held on at code 2 after a quiet stretch once ready, the others idle at full weight
vev0 ev0_src 0 pwl(0 0 113.5u 0 113.502u {vdd} 159u {vdd} 159.002u 0 172.5u 0 172.502u {vdd})
rev0 ev0_src ev0 1k
cev0 ev0 0 10f

* Three events of weight 15 on synapse 1 (0.9 pC) bring the first spike of each phase within about
* 8 us. The burst must end before that spike, because charge that arrives during the hold flows into
* vrst within the measured period. A fourth event fired the neuron during the burst and read 13% high.
vev1 ev1_src 0 pwl(0 0 113.5u 0 113.502u {vdd} 116.5u {vdd} 116.502u 0 172.5u 0 172.502u {vdd}
+ 175.5u {vdd} 175.502u 0)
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
.save v(vdd) v(ready) v(mem) v(vrst) v(spike) v(xn.rst) v(sel0) v(trim3) v(trim2) v(trim1) v(trim0) vvrst#branch
* A charge tolerance of 0.1 fC rather than the fixture's 1 fC. With 1 fC the first tt mismatch sample stopped
* on the select buffer at the first event of the charge phase, and with a 20 ns step as well the fourth ss_cold
* sample stopped on a code buffer at the first spike.
.option chgtol=1e-16
.tran 10n 225u 0 50n uic
.control
run
wrdata membrane.txt v(mem) v(spike) v(ready)
* the supply ramps from zero, so logic levels are read against its final value
let vsup = v(vdd)[length(v(vdd)) - 1]
let half = vsup/2

* membrane at the end of each trial's delivery, MSB first
meas tran t_trial1 when v(sel0)=$&half fall=1
meas tran t_trial2 when v(sel0)=$&half fall=2
meas tran t_trial3 when v(sel0)=$&half fall=3
meas tran t_trial4 when v(sel0)=$&half fall=4
meas tran mem_trial1 find v(mem) at=$&t_trial1
meas tran mem_trial2 find v(mem) at=$&t_trial2
meas tran mem_trial3 find v(mem) at=$&t_trial3
meas tran mem_trial4 find v(mem) at=$&t_trial4
* A trial that fires is reset before its delivery ends, so the peak shows its charge too.
meas tran t_start1 when v(sel0)=$&half rise=1
meas tran t_start2 when v(sel0)=$&half rise=2
meas tran t_start3 when v(sel0)=$&half rise=3
meas tran t_start4 when v(sel0)=$&half rise=4
meas tran mem_peak1 max v(mem) from=$&t_start1 to=$&t_trial1
meas tran mem_peak2 max v(mem) from=$&t_start2 to=$&t_trial2
meas tran mem_peak3 max v(mem) from=$&t_start3 to=$&t_trial3
meas tran mem_peak4 max v(mem) from=$&t_start4 to=$&t_trial4

* searched code, then one whole spike period at code 2
meas tran t_ready when v(ready)=$&half rise=1
meas tran v_ready find v(mem) at=$&t_ready
meas tran v_rst find v(vrst) at=$&t_ready
meas tran trim3 find v(trim3) at=$&t_ready
meas tran trim2 find v(trim2) at=$&t_ready
meas tran trim1 find v(trim1) at=$&t_ready
meas tran trim0 find v(trim0) at=$&t_ready
* no-input current in vrst, over the quiet stretch before synapse 0 starts
let t_quiet = t_ready + 1e-6
meas tran i_rest avg i(vvrst) from=$&t_quiet to=113u
meas tran t_spike1 when v(spike)=$&half rise=1 td=$&t_ready
meas tran t_spike2 when v(spike)=$&half rise=2 td=$&t_ready
meas tran t_release when v(xn.rst)=$&half fall=1 td=$&t_spike1
meas tran i_period avg i(vvrst) from=$&t_spike1 to=$&t_spike2

* the same at the code loaded through trim_in, with the no-input current of the first phase, which
* does not depend on the code
meas tran t_ready8 when v(ready)=$&half rise=2
meas tran t8_spike1 when v(spike)=$&half rise=1 td=$&t_ready8
meas tran t8_spike2 when v(spike)=$&half rise=2 td=$&t_ready8
meas tran t8_release when v(xn.rst)=$&half fall=1 td=$&t8_spike1
meas tran i8_period avg i(vvrst) from=$&t8_spike1 to=$&t8_spike2

* reference charge 4 cycles x 15 units x 20 nA, and the search lands half a step below it on average
let qnom = 1.2e-12*(1 - 1/75)
let trim_code = floor((8*trim3 + 4*trim2 + 2*trim1 + trim0)/vsup + 0.5)
let mem_at_ready_mv = (v_ready - v_rst)*1e3
let qspike = (i_period - i_rest)*(t_spike2 - t_release)
let qspike_untrimmed = (i8_period - i_rest)*(t8_spike2 - t8_release)
let qspike_error_pct = abs(qspike/qnom - 1)*100
let qspike_untrimmed_error_pct = abs(qspike_untrimmed/qnom - 1)*100
let qspike_pc = qspike*1e12
let qspike_untrimmed_pc = qspike_untrimmed*1e12
let ready_us = t_ready*1e6
let mem_trial1_mv = mem_trial1*1e3
let mem_trial2_mv = mem_trial2*1e3
let mem_trial3_mv = mem_trial3*1e3
let mem_trial4_mv = mem_trial4*1e3
echo mem_trial1_mv = $&mem_trial1_mv
echo mem_trial2_mv = $&mem_trial2_mv
echo mem_trial3_mv = $&mem_trial3_mv
echo mem_trial4_mv = $&mem_trial4_mv
let mem_peak_trial1_mv = mem_peak1*1e3
let mem_peak_trial2_mv = mem_peak2*1e3
let mem_peak_trial3_mv = mem_peak3*1e3
let mem_peak_trial4_mv = mem_peak4*1e3
echo mem_peak_trial1_mv = $&mem_peak_trial1_mv
echo mem_peak_trial2_mv = $&mem_peak_trial2_mv
echo mem_peak_trial3_mv = $&mem_peak_trial3_mv
echo mem_peak_trial4_mv = $&mem_peak_trial4_mv
echo trim_code = $&trim_code
echo ready_us = $&ready_us
echo mem_at_ready_mv = $&mem_at_ready_mv
echo qspike_pc = $&qspike_pc
echo qspike_untrimmed_pc = $&qspike_untrimmed_pc
echo qspike_error_pct = $&qspike_error_pct
echo qspike_untrimmed_error_pct = $&qspike_untrimmed_error_pct
.endc
.end
