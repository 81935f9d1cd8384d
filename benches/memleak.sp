* Parasitic current into a held membrane, every DAC idle at full weight, leak off
* Takes vdd, ibias, vref and vrst from the corner. Runs alone with: signoff sim signoff/spenfire.toml memleak --corner ff_hot
vvdd vdd 0 {vdd}
ibias ibias 0 {ibias}
rbias ibias 0 1g

* A 1 TOhm shunt on every node gives the floating trim plates and the gates of off switches a path, so the
* operating point converges without ngspice's transient fallback. It adds under 1 pA on any node.
.option rshunt=1e12
.option method=gear reltol=1e-4

* references and static pins through 1 kOhm
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vvrst vrst_src 0 {vrst}
rvrst vrst_src vrst 1k
vlow low_src 0 0
vhigh high_src 0 {vdd}
rsel7 low_src sel7 1k
rsel6 low_src sel6 1k
rsel5 low_src sel5 1k
rsel4 low_src sel4 1k
rsel3 low_src sel3 1k
rsel2 low_src sel2 1k
rsel1 low_src sel1 1k
rsel0 low_src sel0 1k
rk3 high_src code0_3 1k
rk2 high_src code0_2 1k
rk1 high_src code0_1 1k
rk0 high_src code0_0 1k
rl2 low_src leak_en2 1k
rl1 low_src leak_en1 1k
rl0 low_src leak_en0 1k
rclr low_src clr 1k

* trim at code 8; the plates carry no current in a DC solution, so the code does not matter here
rt3 high_src trim3 1k
rt2 low_src trim2 1k
rt1 low_src trim1 1k
rt0 low_src trim0 1k

* every weight of synapses 1 to 7 high
rw13 high_src w1_3 1k
rw12 high_src w1_2 1k
rw11 high_src w1_1 1k
rw10 high_src w1_0 1k
rw23 high_src w2_3 1k
rw22 high_src w2_2 1k
rw21 high_src w2_1 1k
rw20 high_src w2_0 1k
rw33 high_src w3_3 1k
rw32 high_src w3_2 1k
rw31 high_src w3_1 1k
rw30 high_src w3_0 1k
rw43 high_src w4_3 1k
rw42 high_src w4_2 1k
rw41 high_src w4_1 1k
rw40 high_src w4_0 1k
rw53 high_src w5_3 1k
rw52 high_src w5_2 1k
rw51 high_src w5_1 1k
rw50 high_src w5_0 1k
rw63 high_src w6_3 1k
rw62 high_src w6_2 1k
rw61 high_src w6_1 1k
rw60 high_src w6_0 1k
rw73 high_src w7_3 1k
rw72 high_src w7_2 1k
rw71 high_src w7_1 1k
rw70 high_src w7_0 1k

.include cells/spf_neuron.spice

* membrane held through an ammeter
vhold hold 0 {vrst}
vammeter hold mem 0

xn vdd 0 ibias vref vrst
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 code0_3 code0_2 code0_1 code0_0
+ trim3 trim2 trim1 trim0 leak_en2 leak_en1 leak_en0 clr
+ w1_3 w1_2 w1_1 w1_0 w2_3 w2_2 w2_1 w2_0 w3_3 w3_2 w3_1 w3_0 w4_3 w4_2 w4_1 w4_0
+ w5_3 w5_2 w5_1 w5_0 w6_3 w6_2 w6_1 w6_0 w7_3 w7_2 w7_1 w7_0
+ spike mem spf_neuron
cspike spike 0 20f

.csparam vrst_cs={vrst}
.csparam vref_cs={vref}

.control
* at rest; the circuit's current into mem is what the hold source takes out
op
let memleak_rest_pa = -i(vammeter)*1e12
let offset_mv = (v(xn.dump) - v(mem))*1e3
echo dump line $&offset_mv mV from the membrane, rst at $&v(xn.rst) V
echo memleak_rest_pa = $&memleak_rest_pa

* held membrane swept to 20 mV below vref, where the comparator does not yet trip the reset
let top = vref_cs - 0.02
dc vhold $&vrst_cs $&top 0.005
let leak_pa = -i(vammeter)*1e12
let peak = vecmax(abs(leak_pa))
let index = 0
let memleak_sweep_max_pa = 0
while index < length(leak_pa)
  if abs(leak_pa[index]) = peak
    let memleak_sweep_max_pa = leak_pa[index]
    let at_mv = v(mem)[index]*1e3
  end
  let index = index + 1
end
echo largest at $&at_mv mV on the membrane
echo memleak_sweep_max_pa = $&memleak_sweep_max_pa
.endc
.end
