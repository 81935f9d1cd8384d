* spf_core DAC linearity, output held at 0.1 V and 0.4 V
vvdd vdd 0 {vdd}
ibias ibias 0 {ibias}
rbias ibias 0 1g
xdut vdd 0 ibias vcp icmp ipls ileak sel0 c3 c2 c1 c0 out0 spf_core

* loads standing in for the comparator, pulse generator and leak reference
vcmp icmp 0 0.7
vpls ipls 0 0.7
vleak ileak 0 0.45

* code decoded from one swept source, each bit through 1 kOhm
vcode code 0 0
bc3 vc3 0 v = {vdd}*floor(v(code)/8 + 0.01)
bc2 vc2 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bc1 vc1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bc0 vc0 0 v = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))
rc3 vc3 c3 1k
rc2 vc2 c2 1k
rc1 vc1 c1 1k
rc0 vc0 c0 1k
vsel vsel 0 {vdd}
rsel vsel sel0 1k
vout vo 0 0.1
rout vo out0 1k

.option method=gear reltol=1e-4
.control
dc vcode 0 15 1 vout 0.1 0.4 0.3
let iout = i(vout)
wrdata dac_transfer.txt iout
let worst = 0
foreach half 0 16
  let first = iout[$half]
  let last = iout[$half + 15]
  let lsb = (last - first)/15
  let code = vector(16)
  let line = first + lsb*code
  let seg = iout[$half,$half + 15]
  let inl = vecmax(abs(seg - line))/lsb
  echo DAC at out $half: full scale $&last A, LSB $&lsb A, INL $&inl LSB
  if inl > worst
    let worst = inl
  end
end
echo inl_lsb = $&worst
.endc
.end
