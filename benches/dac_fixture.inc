* DAC fixture: spf_core with its mirror fed by the bench current, its loads, and one code on the DAC bits
* Each deck adds the outputs it measures and its sweep.
vvdd vdd 0 {vdd}
ibias ibias 0 {ibias}
rbias ibias 0 1g
xdut vdd 0 ibias vcp icmp ipls ileak sel0 c3 c2 c1 c0 out0 dump spf_core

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

.option method=gear reltol=1e-4
* The node between an off output switch and its segment is held only by leakage, so a 1 TOhm shunt on every
* node lets the operating point converge without the transient fallback. It adds under 1 pA.
.option rshunt=1e12
