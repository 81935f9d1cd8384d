* spf_comparator delay, hysteresis, offset and resting current on a 10 mV/us ramp
* Offset and hysteresis are read on the ramps, so the response time is inside them (about 0.65 mV).
* Each measure starts from a sentinel and a figure is printed only if its measures succeeded.

* the comparator has its own supply, so that idd_ua is its current alone;
* the bench's helpers run from vddb
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
* vref through 1 kOhm
vrefs vrefs 0 {vref}
rref vrefs vrefp 1k
* ibias from spf_mirror's 100 nA cascoded sink, the mirror fed by the bench current
* and its other outputs loaded as the neuron loads them
ibench vbp 0 {ibias}
rbench vbp 0 1g
xbias vddb 0 vbp vcp icopy ipls ileak spf_mirror
* ammeter on the copy
vcopy ibp icopy 0
xpls ipls ipls vddb vddb sg13_lv_pmos w=0.15u l=10u
vleak ileak 0 0.45
* inp through 1 kOhm: rest at vrst for 20 us, up at 10 mV/us to 0.45 V,
* hold 5 us, down at 10 mV/us to vrst, hold
vin ins 0 pwl(0 {vrst} 20u {vrst} 55u 0.45 60u 0.45 95u {vrst} 100u {vrst})
rin ins inp 1k
xdut vddc 0 inp vrefp ibp out spf_comparator
* load: one minimum inverter (the spf_pulse input) and 10 fF
xmnl outb out 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmpl outb out vddb vddb sg13_lv_pmos w=0.6u l=0.13u
cl out 0 10f
* vdd/2, the output threshold, as a node for the measures
ehalf vhalf 0 vddc 0 0.5
.csparam vref_cs={vref}

.control
* 2 ns steps throughout: 10 ns steps quantise the delay to about 10 ns
tran 1n 100u 0 2n
* sentinels
let t_in_up = -1
let t_out_up = -1
let t_in_dn = -1
let t_out_dn = -1
let idd_rest = 1
let vibias_min = -1
let icopy_avg = -1
meas tran t_in_up  when v(inp)=v(vrefp) rise=1
meas tran t_out_up when v(out)=v(vhalf) rise=1
meas tran t_in_dn  when v(inp)=v(vrefp) fall=1
meas tran t_out_dn when v(out)=v(vhalf) fall=1
meas tran idd_rest avg i(vddc) from=10u to=19.9u
meas tran vibias_min min v(ibp) from=1u to=100u
meas tran icopy_avg avg i(vcopy) from=10u to=19.9u
let ok_up = (t_in_up gt 0) & (t_out_up gt 0)
let ok_dn = (t_in_dn gt 0) & (t_out_dn gt 0)
if ok_up
  let delay_ns = (t_out_up - t_in_up)*1e9
  print delay_ns
  let vtrip_up = -1
  meas tran vtrip_up find v(inp) at=t_out_up
  if vtrip_up gt 0
    let offset_mv = (vtrip_up - vref_cs)*1e3
    print offset_mv
  end
else
  echo cmp_delay: no rising transition found, so no delay or offset figure
end
if ok_up & ok_dn
  let vtrip_dn = -1
  meas tran vtrip_dn find v(inp) at=t_out_dn
  if (vtrip_up gt 0) & (vtrip_dn gt 0)
    let hyst_mv = (vtrip_up - vtrip_dn)*1e3
    print hyst_mv
  end
else
  echo cmp_delay: a transition is missing, so no hysteresis figure
end
if idd_rest lt 0
  let idd_ua = -idd_rest*1e6
  print idd_ua
else
  echo cmp_delay: the supply current measure failed, so no idd figure
end
if vibias_min gt 0
  print vibias_min
end
if icopy_avg gt 0
  let ibias_na = icopy_avg*1e9
  print ibias_na
else
  echo cmp_delay: the bias copy measure failed, so no ibias figure
end
.endc
.end
