* Charge per spike after a 1 ms rest, whole analog neuron, leak off
.include cells/spf_neuron.spice
.option rshunt=1e12
.option vntol=1e-7 chgtol=1e-15
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}
ibias ibias 0 {ibias}
rbias ibias 0 1g
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vvrst vrst_src 0 {vrst}
rvrst vrst_src vrst 1k
vhigh high 0 {vdd}

* trim code, synapse 0 at code 2, every other weight at full scale and idle
.param trim = 11
vt3 t3 0 {vdd*floor(trim/8)}
vt2 t2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vt1 t1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vt0 t0 0 {vdd*(trim - 2*floor(trim/2))}
vk3 k3 0 0
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
vleak leak 0 0

* clr holds mem until 5 us, then the neuron rests for 1 ms and synapse 0 turns on for good
vclr clr 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vsel0 sel0 0 pwl(0 0 1005u 0 1005.002u {vdd})
vsel sel_off 0 0

xn vdd 0 ibias vref vrst sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel0 k3 k2 k1 k0
+ t3 t2 t1 t0 leak leak leak clr
+ high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high spike mem spf_neuron
cspike spike 0 20f

.save v(vdd) v(mem) v(spike) v(xn.rst) i(vvrst)
.tran 10n 1080u 0 200n
.control
run
let half = v(vdd)[0]/2
meas tran v_start find v(mem) at=6u
meas tran v_rest find v(mem) at=1004.9u
meas tran t_first when v(spike)=$&half rise=1
meas tran t_release when v(xn.rst)=$&half fall=2
meas tran t_second when v(spike)=$&half rise=2
let rest_drift_mv = (v_rest - v_start)*1e3
let after_rest_us = (t_first - 1005.002e-6)*1e6
let steady_us = (t_second - t_release)*1e6
let rest_error_pct = (after_rest_us/steady_us - 1)*100
echo rest_drift_mv = $&rest_drift_mv
echo after_rest_us = $&after_rest_us
echo steady_us = $&steady_us
echo rest_error_pct = $&rest_error_pct
.endc
.end
