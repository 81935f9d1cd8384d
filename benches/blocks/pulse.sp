* spf_pulse widths after a comparator trip
vvdd vdd 0 {vdd}
* bias sink as the mirror gives it
inb vdd nb 20n
xnd nb nb 0 0 sg13_lv_nmos w=0.3u l=5u
xnb ibias nb 0 0 sg13_lv_nmos w=0.3u l=5u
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
meas tran spike_us trig v(spike) val=$&half rise=1 targ v(spike) val=$&half fall=1
meas tran refractory_us trig v(rst) val=$&half rise=1 targ v(rst) val=$&half fall=1
let spike_us = spike_us*1e6
let refractory_us = refractory_us*1e6
echo spike_us = $&spike_us
echo refractory_us = $&refractory_us
.endc
.end
