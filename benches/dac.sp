* spf_core DAC linearity, output held at 0.1 V and 0.4 V
.include benches/dac_fixture.inc
* the dump line held at the output's level, as the follower holds it in the neuron
vout vo 0 0.1
vm0 m0 vo 0
rout m0 out0 1k
vdump dump vo 0

.control
dc vcode 0 15 1 vout 0.1 0.4 0.3
let iout = i(vm0)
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
