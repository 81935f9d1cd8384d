* Reference mirror with the DAC of synapse 0
.subckt spf_core vdd vss ibias vcp icmp ipls ileak sel0 c3 c2 c1 c0 out0 dump
xmirror vdd vss ibias vcp icmp ipls ileak spf_mirror
xdac0 vdd vss ibias vcp sel0 c3 c2 c1 c0 out0 dump spf_dac
.ends spf_core
