* spenfire analog top: core, seven more synapses, integrator, comparator, pulse generator, start-up
.subckt spf_neuron vdd vss ibias vref vrst
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 code0_3 code0_2 code0_1 code0_0
+ trim3 trim2 trim1 trim0 leak_en2 leak_en1 leak_en0 clr
+ w1_3 w1_2 w1_1 w1_0 w2_3 w2_2 w2_1 w2_0 w3_3 w3_2 w3_1 w3_0 w4_3 w4_2 w4_1 w4_0
+ w5_3 w5_2 w5_1 w5_0 w6_3 w6_2 w6_1 w6_0 w7_3 w7_2 w7_1 w7_0
+ spike mem

* buffers from the logic to the switches
xbs7 vdd vss sel7 s7 spf_neuron_buffer
xbs6 vdd vss sel6 s6 spf_neuron_buffer
xbs5 vdd vss sel5 s5 spf_neuron_buffer
xbs4 vdd vss sel4 s4 spf_neuron_buffer
xbs3 vdd vss sel3 s3 spf_neuron_buffer
xbs2 vdd vss sel2 s2 spf_neuron_buffer
xbs1 vdd vss sel1 s1 spf_neuron_buffer
xbs0 vdd vss sel0 s0 spf_neuron_buffer
xbk3 vdd vss code0_3 k3 spf_neuron_buffer
xbk2 vdd vss code0_2 k2 spf_neuron_buffer
xbk1 vdd vss code0_1 k1 spf_neuron_buffer
xbk0 vdd vss code0_0 k0 spf_neuron_buffer
xbt3 vdd vss trim3 t3 spf_neuron_buffer
xbt2 vdd vss trim2 t2 spf_neuron_buffer
xbt1 vdd vss trim1 t1 spf_neuron_buffer
xbt0 vdd vss trim0 t0 spf_neuron_buffer
xbl2 vdd vss leak_en2 l2 spf_neuron_buffer
xbl1 vdd vss leak_en1 l1 spf_neuron_buffer
xbl0 vdd vss leak_en0 l0 spf_neuron_buffer
xbc vdd vss clr c spf_neuron_buffer

* synapses
xcore vdd vss ibias vcp icmp ipls ileak s0 k3 k2 k1 k0 mem dump spf_core
xdac1 vdd vss ibias vcp s1 w1_3 w1_2 w1_1 w1_0 mem dump spf_dac
xdac2 vdd vss ibias vcp s2 w2_3 w2_2 w2_1 w2_0 mem dump spf_dac
xdac3 vdd vss ibias vcp s3 w3_3 w3_2 w3_1 w3_0 mem dump spf_dac
xdac4 vdd vss ibias vcp s4 w4_3 w4_2 w4_1 w4_0 mem dump spf_dac
xdac5 vdd vss ibias vcp s5 w5_3 w5_2 w5_1 w5_0 mem dump spf_dac
xdac6 vdd vss ibias vcp s6 w6_3 w6_2 w6_1 w6_0 mem dump spf_dac
xdac7 vdd vss ibias vcp s7 w7_3 w7_2 w7_1 w7_0 mem dump spf_dac

* membrane, threshold and reset
xint vdd vss mem vrst rst t3 t2 t1 t0 l2 l1 l0 ileak spf_integrator
xcmp vdd vss mem vref icmp fire spf_comparator
xpls vdd vss fire c ipls spike rst spf_pulse

* dump line, held at the membrane's voltage for every idle DAC
xfol vdd vss ibias vcp mem dump spf_follower

* start-up of the gate lines
xstart vdd vss ibias vcp spf_startup

* estimated wire loads of the lines outside the drawn core (spf_core's own wiring comes from its extraction)
* The extracted core carries about 25 fF on vbp and 14 fF on vcp for every unit's gate wiring, mostly to the
* n-well at vdd, so the 105 units of synapses 1 to 7 take 2.63 pF and 1.47 pF until those rows are drawn.
cwbp ibias vdd 2.63p
cwcp vcp vdd 1.47p
cwmem mem vss 40f
cwdump dump vss 40f
cwrst rst vss 10f
cwfire fire vss 5f
.ends spf_neuron

* two inverters, the second sized to drive a line of switch gates
.subckt spf_neuron_buffer vdd vss in out
xp1 mid in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=0.3u l=0.13u
cw out vss 5f
.ends spf_neuron_buffer
