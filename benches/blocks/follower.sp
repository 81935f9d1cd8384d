* spf_follower loop gain, offset, recovery after a reset and own current
* Takes vdd, ibias and vrst from the corner. Runs alone with: signoff sim signoff/spenfire.toml follower --corner tt
vvdd vdd 0 {vdd}

* bias from spf_mirror fed by the bench current, gate lines loaded as in spf_neuron
ibench vbp 0 {ibias}
rbench vbp 0 1g
xbias vdd 0 vbp vcp icmp ipls ileak spf_mirror
xcmpb icmp icmp vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xplsb ipls ipls vdd vdd sg13_lv_pmos w=0.15u l=10u
vleak ileak 0 0.45
cwbp vbp vdd 2.63p
cwcp vcp vdd 1.47p

* the follower as the neuron has it, on its own supply so that own_current_ua is its current alone
* The membrane is 4 pF driven through 1 kOhm. Its step from 0.4 V to vrst at 2 us takes 5 ns, about as fast
* as the reset switch pulls it down.
vfol vddf 0 {vdd}
vmem mems 0 dc 0.1 pwl(0 0.4 2u 0.4 2.005u {vrst})
rmem mems mem 1k
cmem mem 0 4p
xfol vddf 0 vbp vcp mem dump spf_follower
idump vdd dump 2.4u
cwdump dump 0 40f

* a second copy, split at the sink's gate for the loop gain, at the same dump current
* vinj and iinj are zero except in .ac.
vmeml meml 0 0.1
xamp vdd 0 vbp dumpl meml drive spf_follower_amp
vinj gate drive dc 0 ac 0
iinj 0 drive dc 0 ac 0
xsink vdd 0 vbp dumpl gate spf_follower_sink
idumpl vdd dumpl 2.4u
cwdumpl dumpl 0 40f

.option method=gear reltol=1e-4
.csparam vrst_cs={vrst}

.control
* results live in the constant plot, which every analysis can see
let currents = vector(3)
let currents[0] = 2e-8
let currents[1] = 3e-7
let currents[2] = 2.4e-6
let margins = vector(3)
let recoveries = vector(3)
let residuals = vector(3)
let offsets = vector(6)
let own = vector(2)
let rest = vrst_cs

* offset at rest and near the threshold, every dump current
let index = 0
foreach level $&rest 0.35
  alter vmem dc=$level
  let step = 0
  while step < 3
    let amps = currents[step]
    alter idump dc=$&amps
    op
    let offsets[index] = (v(dump) - v(mem))*1e3
    let value = offsets[index]
    echo offset at mem $level V, dump $&amps A: $&value mV, sink gate $&v(xfol.gate) V
    if index = 2
      let own[1] = -i(vfol)*1e6
    end
    let index = index + 1
    let step = step + 1
  end
end

* loop gain by double injection at the sink's gate, mem at vrst
* With Tv = -v(drive)/v(gate) from the injected voltage and Ti from the injected current,
* T = (Tv*Ti - 1)/(Tv + Ti + 2), so the amplifier still sees the sink's gate and Miller capacitor.
alter vmeml dc=$&rest
let step = 0
while step < 3
  let amps = currents[step]
  alter idumpl dc=$&amps
  alter vinj ac=1
  alter iinj ac=0
  ac dec 40 10 1g
  let tv = -v(drive)/v(gate)
  set voltage_plot = $curplot
  alter vinj ac=0
  alter iinj ac=1
  ac dec 40 10 1g
  let ti = (1 + i(vinj))/(-i(vinj))
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  let dc_gain_db = db(loop_mag[0])
  let f_unity = -1
  meas ac f_unity when loop_mag=1 fall=1
  let phase_unity = -1000
  meas ac phase_unity find loop_phase at=f_unity
  let margins[step] = 180 + phase_unity
  let value = margins[step]
  let fu_mhz = f_unity/1e6
  echo loop at dump $&amps A: dc gain $&dc_gain_db dB, unity gain at $&fu_mhz MHz, phase margin $&value deg
  let step = step + 1
end

* recovery after mem steps from 0.4 V to vrst at 2 us
* Both figures are taken from the dump line's settled level at 6 us, because the offset is printed on its own.
let step = 0
while step < 3
  let amps = currents[step]
  alter idump dc=$&amps
  tran 2n 6u 0 10n
  let error = v(dump) - v(mem)
  let settled = error[length(error) - 1]
  let error = error - settled
  let error_abs = abs(error)
  let t_last = -1
  meas tran t_last when error_abs=2e-3 cross=last
  let residual = 0
  meas tran residual find error at=3.2u
  let recoveries[step] = (t_last - 2u)*1e6
  let residuals[step] = residual*1e3
  let value = recoveries[step]
  let value2 = residuals[step]
  echo recovery at dump $&amps A: within 2 mV after $&value us, $&value2 mV at 1.2 us
  let step = step + 1
end

let value = margins[0]
echo phase_margin_0u02_deg = $&value
let value = margins[1]
echo phase_margin_0u3_deg = $&value
let value = margins[2]
echo phase_margin_2u4_deg = $&value
let value = vecmin(margins)
echo phase_margin_deg = $&value
let value = offsets[2]
echo offset_rest_mv = $&value
let value = offsets[5]
echo offset_0v35_mv = $&value
let worst = offsets[0]
let index = 1
while index < 6
  if abs(offsets[index]) > abs(worst)
    let worst = offsets[index]
  end
  let index = index + 1
end
echo offset_mv = $&worst
let value = vecmax(recoveries)
echo recovery_us = $&value
let worst = residuals[0]
let index = 1
while index < 3
  if abs(residuals[index]) > abs(worst)
    let worst = residuals[index]
  end
  let index = index + 1
end
echo residual_1u2_mv = $&worst
let value = own[1]
echo own_current_ua = $&value
.endc
.end
