* Membrane comparator: low-gain PMOS-input preamplifier, cascoded common-source stage with hysteresis
.subckt spf_comparator vdd vss inp vref ibias out

* bias, 100 nA sunk by spf_mirror; every PMOS source below is a copy at 100 nA a unit
XMPB  ibias ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=1

* vref low pass
* rsil is only about 7 Ohm a square, so the pole is near 110 MHz and mainly keeps kickback off the bench line.
XRF   vref  vr    vss        rsil w=0.5u l=100u
XCF   vr    vss              cap_cmim w=20u l=20u

* preamplifier, 1.2 uA tail
XMPT  tail  ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=12
* wide pair in its own n-well, Vsg near 0.4 V leaves the tail 0.29 V at ss_cold
XMPI  nd    inp   tail  tail sg13_lv_pmos w=16u l=1u m=1
XMPR  n1    vr    tail  tail sg13_lv_pmos w=16u l=1u m=1
* NMOS load split 11:1 between mirror and diode
* The diode share sets a gain of 8 to 11 by a device ratio and clamps the upward swing, so the stage
* recovers from a 30 us rest at a rail within the delay budget. Longer units cut the offset but add delay.
XMND  nd    nd    vss   vss  sg13_lv_nmos w=0.15u l=1u m=12
XMNM  n1    nd    vss   vss  sg13_lv_nmos w=0.15u l=1u m=11
XMNC  n1    n1    vss   vss  sg13_lv_nmos w=0.15u l=1u m=1

* common-source stage at the density of XMND
XMN2  nc    n1    vss   vss  sg13_lv_nmos w=0.15u l=1u m=16
* The cascode holds XMN2's drain at the level of nd, so XMN2 copies XMND exactly and the rising trip
* stays at vref. Without it DIBL moved the trip by up to 5 mV between corners.
XMNK  n2    vc2   nc    vss  sg13_lv_nmos w=0.15u l=0.5u m=8
* cascode gate, 100 nA through the densities of XMNK and XMND
XMPC  vc2   ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=1
XMC2  vc2   vc2   vc1   vss  sg13_lv_nmos w=0.15u l=0.5u m=1
XMC1  vc1   vc1   vss   vss  sg13_lv_nmos w=0.15u l=1u m=2

* load with one-sided hysteresis
* 800 nA while out is low, 300 nA once it is high, so only the falling trip moves. A symmetric 2 mV
* hysteresis would cost 100 ns on a 10 mV/us ramp.
XMP2  n2    ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=3
XMPH  nh    ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=5
XMPS  n2    out   nh    vdd  sg13_lv_pmos w=0.5u l=0.13u m=1

* output inverter
XMNO  out   n2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u m=1
XMPO  out   n2    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u m=1
.ends spf_comparator
