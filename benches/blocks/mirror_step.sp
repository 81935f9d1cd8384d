* Master diode loop stability: bench current steps with every gate line loaded
* Runs alone with: signoff sim signoff/spenfire.toml mirror_step --corner tt
vvdd vdd 0 {vdd}

* bench current 200 nA, up 10% at 10 us and back at 50 us, 20 ns edges
ibias ibias 0 pwl(0 {ibias} 10u {ibias} 10.02u {1.1*ibias} 50u {1.1*ibias} 50.02u {ibias})
rbias ibias 0 1g

* core and the seven other synapses, all at code 15 into a membrane held at 0.42 V
* Every unit gate is on vbp and vcp, so the loop sees the whole line of the neuron.
vhigh high 0 {vdd}
vmem mem 0 0.42
xcore vdd 0 ibias vcp icmp ipls ileak high high high high high out0 dump spf_core
vout0 out0 mem 0
vdump dump mem 0
xdac1 vdd 0 ibias vcp high high high high high mem dump spf_dac
xdac2 vdd 0 ibias vcp high high high high high mem dump spf_dac
xdac3 vdd 0 ibias vcp high high high high high mem dump spf_dac
xdac4 vdd 0 ibias vcp high high high high high mem dump spf_dac
xdac5 vdd 0 ibias vcp high high high high high mem dump spf_dac
xdac6 vdd 0 ibias vcp high high high high high mem dump spf_dac
xdac7 vdd 0 ibias vcp high high high high high mem dump spf_dac

* estimated wire loads of the gate lines, as in spf_neuron
cwbp ibias vdd 2.63p
cwcp vcp vdd 1.47p

* start-up device, which must stay off through both steps
xstart vdd 0 ibias vcp spf_startup

* bias outputs loaded as in the neuron
xcmpb icmp icmp vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xplsb ipls ipls vdd vdd sg13_lv_pmos w=0.15u l=10u
vleak ileak 0 0.45

.option method=gear reltol=1e-4 rshunt=1e12
.save i(vout0) v(ibias) v(vcp) v(xstart.kick)
.tran 20n 90u 0 100n
.control
run

* synapse 0 full scale before, during and after the step
let iout = i(vout0)
meas tran i_low avg i(vout0) from=8u to=10u
meas tran i_high avg i(vout0) from=48u to=50u
meas tran i_end avg i(vout0) from=88u to=90u
meas tran i_peak max i(vout0) from=10u to=50u
meas tran i_dip min i(vout0) from=50u to=90u
let step = i_high - i_low
let overshoot_up_pct = (i_peak - i_high)/step*100
let overshoot_down_pct = (i_end - i_dip)/step*100
let ratio_pct = (i_high/i_low - 1.1)/1.1*100

* settling to 1% of the step after each edge
let band = 0.01*step
let err_up = abs(iout - i_high)
let err_down = abs(iout - i_end)
meas tran t_up when err_up=$&band cross=last from=10u to=50u
meas tran t_down when err_down=$&band cross=last from=50u to=90u
let settle_up_us = (t_up - 10e-6)*1e6
let settle_down_us = (t_down - 50e-6)*1e6
let full_scale_na = i_low*1e9
meas tran kick_max max v(xstart.kick) from=0 to=90u
let startup_kick_mv = kick_max*1e3
echo full_scale_na = $&full_scale_na
echo startup_kick_mv = $&startup_kick_mv
echo step_ratio_error_pct = $&ratio_pct
echo overshoot_up_pct = $&overshoot_up_pct
echo overshoot_down_pct = $&overshoot_down_pct
echo settle_up_us = $&settle_up_us
echo settle_down_us = $&settle_down_us
.endc
.end
