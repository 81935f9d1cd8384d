spf_integrator block testbench
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}

* static CMOS level or reference through 1 kOhm
.subckt level out value=0
vs in 0 {value}
rs in out 1k
.ends level

* one integrator with its bench sources
* rst comes through 1 kOhm from its own source, and the leak reference is a 20 nA current with 1 GOhm beside it.
.subckt case vdd mem rstin t3=0 t2=0 t1=0 t0=0 l2=0 l1=0 l0=0
xdut vdd 0 mem vrst rst trim3 trim2 trim1 trim0 leak2 leak1 leak0 ileak spf_integrator
xvrst vrst level value={vrst}
rrst rstin rst 1k
xt3 trim3 level value={t3*vdd}
xt2 trim2 level value={t2*vdd}
xt1 trim1 level value={t1*vdd}
xt0 trim0 level value={t0*vdd}
xl2 leak2 level value={l2*vdd}
xl1 leak1 level value={l1*vdd}
xl0 leak0 level value={l0*vdd}
iref vdd ileak 20n
rref vdd ileak 1g
* estimated load of eight DAC outputs, the comparator gate and wiring
cload mem 0 0.15p
.ends case

* capacitance of every code from a 10 us and a 1 ms ramp
* Reset is released at 1 us and the ramps start at 2 us, each taking code 0 from vrst to about 0.4 V. An off
* trim plate that leaks through its switch during the slow ramp reads as extra capacitance.
vrc rc 0 pulse({vdd} 0 1u 2n 2n 1 2)
xf0 vdd f0 rc case
xs0 vdd s0 rc case
if0 0 f0 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is0 0 s0 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf1 vdd f1 rc case t0=1
xs1 vdd s1 rc case t0=1
if1 0 f1 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is1 0 s1 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf2 vdd f2 rc case t1=1
xs2 vdd s2 rc case t1=1
if2 0 f2 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is2 0 s2 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf3 vdd f3 rc case t1=1 t0=1
xs3 vdd s3 rc case t1=1 t0=1
if3 0 f3 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is3 0 s3 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf4 vdd f4 rc case t2=1
xs4 vdd s4 rc case t2=1
if4 0 f4 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is4 0 s4 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf5 vdd f5 rc case t2=1 t0=1
xs5 vdd s5 rc case t2=1 t0=1
if5 0 f5 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is5 0 s5 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf6 vdd f6 rc case t2=1 t1=1
xs6 vdd s6 rc case t2=1 t1=1
if6 0 f6 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is6 0 s6 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf7 vdd f7 rc case t2=1 t1=1 t0=1
xs7 vdd s7 rc case t2=1 t1=1 t0=1
if7 0 f7 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is7 0 s7 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf8 vdd f8 rc case t3=1
xs8 vdd s8 rc case t3=1
if8 0 f8 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is8 0 s8 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf9 vdd f9 rc case t3=1 t0=1
xs9 vdd s9 rc case t3=1 t0=1
if9 0 f9 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is9 0 s9 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf10 vdd f10 rc case t3=1 t1=1
xs10 vdd s10 rc case t3=1 t1=1
if10 0 f10 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is10 0 s10 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf11 vdd f11 rc case t3=1 t1=1 t0=1
xs11 vdd s11 rc case t3=1 t1=1 t0=1
if11 0 f11 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is11 0 s11 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf12 vdd f12 rc case t3=1 t2=1
xs12 vdd s12 rc case t3=1 t2=1
if12 0 f12 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is12 0 s12 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf13 vdd f13 rc case t3=1 t2=1 t0=1
xs13 vdd s13 rc case t3=1 t2=1 t0=1
if13 0 f13 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is13 0 s13 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf14 vdd f14 rc case t3=1 t2=1 t1=1
xs14 vdd s14 rc case t3=1 t2=1 t1=1
if14 0 f14 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is14 0 s14 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)
xf15 vdd f15 rc case t3=1 t2=1 t1=1 t0=1
xs15 vdd s15 rc case t3=1 t2=1 t1=1 t0=1
if15 0 f15 pwl(0 0 2u 0 2.002u 100n 12u 100n 12.002u 0)
is15 0 s15 pwl(0 0 2u 0 2.002u 1n 1.002m 1n 1.00202m 0)

* static current into a held membrane, reset off and every plate off, swept over the ramps' range
* At DC an off plate carries no current, so this is the reset switch and leak sink alone, and the slow ramp
* is corrected by its mean over the ramp's own window before the two ramps are compared.
vrq rq 0 0
xq vdd mq rq case
vmq mqs 0 0.1
rmq mqs mq 10

* hold drop, reset held with all eight synapses at full weight
vrh rh 0 {vdd}
xh vdd mh rh case t3=1 t2=1 t1=1
ih 0 mh 2.4u

* reset switch resistance, mem forced over its range
* Every forced mem is driven through a resistor, because an ideal source right on mem stops the transient with a timestep too small at a middle node of an off leak stack.
vrr rr 0 {vdd}
xr vdd mr rr case
vmr mrs 0 0.2
rmr mrs mr 10

* leak at codes 0, 1, 2, 4 and 7 with mem held at 0.4 V
vrl rl 0 0
xl0 vdd ml0 rl case
xl1 vdd ml1 rl case l0=1
xl2 vdd ml2 rl case l1=1
xl4 vdd ml4 rl case l2=1
xl7 vdd ml7 rl case l2=1 l1=1 l0=1
vml0 ml0s 0 0.4
vml1 ml1s 0 0.4
vml2 ml2s 0 0.4
vml4 ml4s 0 0.4
vml7 ml7s 0 0.4
rml0 ml0s ml0 1k
rml1 ml1s ml1 1k
rml2 ml2s ml2 1k
rml4 ml4s ml4 1k
rml7 ml7s ml7 1k

.control
save v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15)
save v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15)
save v(mq) i(vmq) v(mh) v(xh.vrst) v(mr) v(xr.vrst) i(vmr) i(vml0) i(vml1) i(vml2) i(vml4) i(vml7)
dc vmq 0.1 0.42 0.005
tran 0.5u 1.002m 0 0.5u

* capacitance from the ramps, read at 10% and 90% of each
* Samples are taken from a uniform 0.5 us grid rather than with meas, so no helper value is printed as a figure.
linearize
let last = length(time) - 1
let fast = vector(16)
let slow = vector(16)
let raw = vector(16)
let valid = 0
if last = 2004
  let valid = 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let fa = v(f$code)[6]
    let fb = v(f$code)[22]
    let sa = v(s$code)[204]
    let sb = v(s$code)[1804]
    if (fa > 0.1) & (fb > fa + 0.1) & (sa > 0.1) & (sb > sa + 0.1)
      let fast[$code] = 100e-9 * 8e-6 / (fb - fa) * 1e12
      let window = (dc1.v(mq) >= sa) & (dc1.v(mq) <= sb)
      let static = mean(-dc1.i(vmq) * window) / mean(window)
      let slow[$code] = (1e-9 - static) * 800e-6 / (sb - sa) * 1e12
      let raw[$code] = 1e-9 * 800e-6 / (sb - sa) * 1e12
      let cpf = fast[$code]
      let cslow = slow[$code]
      echo "c{$code}_pf = $&cpf"
      echo "c{$code}_slow_pf = $&cslow"
    else
      echo "capacitance at code $code out of range"
      let valid = 0
    end
  end
else
  echo "transient did not reach 1 ms"
end

* rate shift between the ramps, and the largest step between adjacent codes on either ramp
if valid = 1
  let rate_shift_max_pct = vecmax(abs(slow - fast) / fast) * 100
  let rate_shift_raw_max_pct = vecmax(abs(raw - fast) / fast) * 100
  echo "rate_shift_max_pct = $&rate_shift_max_pct"
  echo "rate_shift_raw_max_pct = $&rate_shift_raw_max_pct"
  let trim_step_max_pct = 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let step_fast = abs(fast[$code + 1] - fast[$code]) / min(fast[$code + 1], fast[$code]) * 100
    let step_slow = abs(slow[$code + 1] - slow[$code]) / min(slow[$code + 1], slow[$code]) * 100
    let trim_step_max_pct = max(trim_step_max_pct, max(step_fast, step_slow))
  end
  echo "trim_step_max_pct = $&trim_step_max_pct"
end

* hold drop at the end of the run
if last = 2004
  let hold_mv = (v(mh)[last] - v(xh.vrst)[last]) * 1e3
  echo "hold_mv = $&hold_mv"
end

* leak at the corner temperature
op
let base = -i(vml0)
let unit = -i(vml1) - base
* readback of the drain currents on mem, all leak bits off
let off_sink = -1
let off_reset = -1
let off_sink = @n.xl0.xdut.xe0.nsg13_lv_nmos[ide]
let off_reset = @n.xl0.xdut.xrst.nsg13_lv_nmos[ide]
if (off_sink > -1e-6) & (off_reset > -1e-6)
  let leak_off_pa = off_sink * 1e12
  let mem_off_pa = (off_sink + off_reset) * 1e12
  echo "leak_off_pa = $&leak_off_pa"
  echo "mem_off_pa = $&mem_off_pa"
else
  echo "off currents not read back"
end
let leak_code2_units = (-i(vml2) - base) / unit
let leak_code4_units = (-i(vml4) - base) / unit
let leak_code7_units = (-i(vml7) - base) / unit
echo "leak_code2_units = $&leak_code2_units"
echo "leak_code4_units = $&leak_code4_units"
echo "leak_code7_units = $&leak_code7_units"

* reset switch, largest chord resistance over the membrane range
dc vmr 0.11 0.42 0.005
let ron = (v(mr) - v(xr.vrst)) / (-i(vmr))
let ron_kohm = vecmax(ron) / 1e3
echo "ron_kohm = $&ron_kohm"

* leak per unit at both ends of the temperature range
option temp=0
op
let unit0 = (i(vml0) - i(vml1)) * 1e9
echo "leak_na_per_unit_0c = $&unit0"
option temp=70
op
let unit70 = (i(vml0) - i(vml1)) * 1e9
echo "leak_na_per_unit_70c = $&unit70"
.endc
.end
