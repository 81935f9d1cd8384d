* spf_core DAC linearity, output held at 0.1 V and 0.4 V
.include benches/dac_fixture.inc
vout vo 0 0.1
rout vo out0 1k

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
