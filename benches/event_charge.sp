* spf_core charge per event at every code, membrane held at 0.1 V and 0.35 V, dump held at the membrane
vvdd vdd 0 {vdd}
ibias ibias 0 {ibias}
rbias ibias 0 1g
xdut vdd 0 ibias vcp icmp ipls ileak sel0 c3 c2 c1 c0 out0 dump spf_core

* loads standing in for the comparator, pulse generator and leak reference
vcmp icmp 0 0.7
vpls ipls 0 0.7
vleak ileak 0 0.45

* membrane and dump line, both held by one source as the follower holds them in the neuron
vmem vm 0 0.1
vam vm am 0
rmem am out0 1k
vdump dump vm 0

* one code a 3 us slot, counting 0 to 15, and one 1 us event in each slot from 1 us
* The bits change a microsecond before the event, while sel0 holds every output switch off.
vc0 vc0 0 pulse(0 {vdd} 3u 2n 2n 2.998u 6u)
vc1 vc1 0 pulse(0 {vdd} 6u 2n 2n 5.998u 12u)
vc2 vc2 0 pulse(0 {vdd} 12u 2n 2n 11.998u 24u)
vc3 vc3 0 pulse(0 {vdd} 24u 2n 2n 23.998u 48u)
vsel vsel 0 pulse(0 {vdd} 1u 2n 2n 0.998u 3u)
rc0 vc0 c0 1k
rc1 vc1 c1 1k
rc2 vc2 c2 1k
rc3 vc3 c3 1k
rsel vsel sel0 1k

.option method=gear reltol=1e-4
* The node between an off output switch and its segment is held only by leakage, so a 1 TOhm shunt on every
* node lets the operating point converge without the transient fallback.
.option rshunt=1e12

.control
save i(vam)
foreach millivolts 100 350
  let level = $millivolts / 1000
  alter vmem dc = $&level
  tran 5n 48u 0 10n

  * charge of each event, from 0.1 us before sel0 rises to 0.9 us after it falls
  linearize
  let q = -integ(i(vam)) * 1e15
  set inl$millivolts = 1e6
  if length(time) = 9601
    let charge = vector(16)
    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let start = ($code * 3 + 0.9) * 200
      let charge[$code] = q[start + 400] - q[start]
    end

    * LSB and INL against the line through codes 0 and 15
    let lsb = (charge[15] - charge[0]) / 15
    let inl = vecmax(abs(charge - charge[0] - lsb * vector(16))) / lsb
    foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let value = charge[$code]
      echo "q{$code}_{$millivolts}mv_fc = $&value"
    end
    echo "lsb_{$millivolts}mv_fc = $&lsb"
    echo "inl_{$millivolts}mv_lsb = $&inl"
    set inl$millivolts = $&inl
  else
    echo "transient at $millivolts mV did not reach 48 us"
  end
end
let worst = max($inl100, $inl350)
echo "inl_lsb = $&worst"
.endc
.end
