* spf_pulse widths after a comparator trip
vvdd vdd 0 {vdd}
* bias from spf_mirror's 20 nA cascoded sink, the mirror fed by the bench current
vddb vddb 0 {vdd}
ibench vbp 0 {ibias}
rbench vbp 0 1g
xbias vddb 0 vbp vcp icmp icopy ileak spf_mirror
vcmp icmp 0 0.7
vleak ileak 0 0.45
* ammeter on the copy
vcopy ibias icopy 0
xdut vdd 0 fire clr ibias spike rst spf_pulse

* trip lasting 150 ns, as the comparator gives once the membrane is pulled down
vfire vf 0 pwl(0 0 5u 0 5.002u {vdd} 5.15u {vdd} 5.152u 0)
rfire vf fire 1k
vclr vc 0 0
rclr vc clr 1k
* reset switch gate and spike pin loads
crst rst 0 20f
cspike spike 0 20f

.option method=gear reltol=1e-4
.tran 5n 12u
.control
run
let half = v(vdd)[0]/2
meas tran t_spike trig v(spike) val=$&half rise=1 targ v(spike) val=$&half fall=1
meas tran icopy_avg avg i(vcopy) from=1u to=4.9u
meas tran t_refractory trig v(rst) val=$&half rise=1 targ v(rst) val=$&half fall=1
let spike_us = t_spike*1e6
let refractory_us = t_refractory*1e6
let ibias_na = icopy_avg*1e9
echo ibias_na = $&ibias_na
echo spike_us = $&spike_us
echo refractory_us = $&refractory_us
.endc
.end
