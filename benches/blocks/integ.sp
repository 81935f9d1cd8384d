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

* capacitance at codes 0, 7, 8 and 15
* Reset is released at 1 us, then 0.4 uA is driven into mem from 1.2 us and the slope is read between 1.5 and 3.5 us.
vrc rc 0 pulse({vdd} 0 1u 2n 2n 1 2)
xc0 vdd m0 rc case
xc7 vdd m7 rc case t2=1 t1=1 t0=1
xc8 vdd m8 rc case t3=1
xc15 vdd m15 rc case t3=1 t2=1 t1=1 t0=1
ic0 0 m0 pwl(0 0 1.2u 0 1.202u 0.4u)
ic7 0 m7 pwl(0 0 1.2u 0 1.202u 0.4u)
ic8 0 m8 pwl(0 0 1.2u 0 1.202u 0.4u)
ic15 0 m15 pwl(0 0 1.2u 0 1.202u 0.4u)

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
save v(m0) v(m7) v(m8) v(m15) v(mh) v(xh.vrst) v(mr) v(xr.vrst) i(vmr) i(vml0) i(vml1) i(vml2) i(vml4) i(vml7)
tran 5n 4u 0 10n

* capacitance from the ramp slope
* Samples are taken from a uniform 5 ns grid rather than with meas, so no helper value is printed as a figure.
linearize v(m0) v(m7) v(m8) v(m15) v(mh) v(xh.vrst)
let last = length(time) - 1
let ia = 300
let ib = 700
if last = 800
  foreach code 0 7 8 15
    let va = v(m$code)[ia]
    let vb = v(m$code)[ib]
    if (va > 0.1) & (vb > va + 0.1)
      let cpf = 0.4e-6 * (time[ib] - time[ia]) / (vb - va) * 1e12
      echo "c{$code}_pf = $&cpf"
    else
      echo "capacitance at code $code out of range"
    end
  end
else
  echo "transient did not reach 4 us"
end

* hold drop at the end of the run
if last = 800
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
