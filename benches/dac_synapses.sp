* Synapse DAC linearity: synapse 0's DAC in spf_core and one spf_dac as synapses 1 to 7 have it
.include benches/dac_fixture.inc
* spf_dac on the core's gate lines, as in the neuron, with the same select and code as synapse 0
xsyn vdd 0 ibias vcp sel0 c3 c2 c1 c0 out1 dump spf_dac

* both outputs held at 0.1 V and then 0.4 V, each through 1 kOhm and its own ammeter, which reads the
* output current as positive
vout vo 0 0.1
vm0 m0 vo 0
rout0 m0 out0 1k
vm1 m1 vo 0
rout1 m1 out1 1k

* the dump line held at the outputs' level, as the follower holds it in the neuron
vdump dump vo 0

.control
dc vcode 0 15 1 vout 0.1 0.4 0.3
let iout0 = i(vm0)
let iout1 = i(vm1)
wrdata dac_transfer.txt iout0 iout1
let worst = 0
foreach dac 0 1
  let iout = iout$dac
  foreach half 0 16
    let first = iout[$half]
    let last = iout[$half + 15]
    let lsb = (last - first)/15
    let code = vector(16)
    let line = first + lsb*code
    let seg = iout[$half,$half + 15]
    let inl = vecmax(abs(seg - line))/abs(lsb)
    echo DAC $dac at out $half: full scale $&last A, LSB $&lsb A, INL $&inl LSB
    if inl > worst
      let worst = inl
    end
  end
end
echo inl_lsb = $&worst
.endc
.end
