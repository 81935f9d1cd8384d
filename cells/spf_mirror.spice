* Low-voltage cascode master, cascode bias and bias copies
.subckt spf_mirror vdd vss vbp vcp icmp ipls ileak
* vbp: master gate, sunk by the bench current
* icmp, ipls: cascoded NMOS sinks of 100 nA and 20 nA for the comparator and the pulse generator

* master, 10 units fed by the bench current at vbp
xm0 vdd vbp vcp vbp spf_unit
xm1 vdd vbp vcp vbp spf_unit
xm2 vdd vbp vcp vbp spf_unit
xm3 vdd vbp vcp vbp spf_unit
xm4 vdd vbp vcp vbp spf_unit
xm5 vdd vbp vcp vbp spf_unit
xm6 vdd vbp vcp vbp spf_unit
xm7 vdd vbp vcp vbp spf_unit
xm8 vdd vbp vcp vbp spf_unit
xm9 vdd vbp vcp vbp spf_unit

* plain copy into the NMOS bias diode
* Taken from vbp without a cascode, so vcp can never settle at a state where the master carries nothing.
xp1 p1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
xp2 p2 vbp p1 vdd sg13_lv_pmos w=0.3u l=10u
xp3 nb vbp p2 vdd sg13_lv_pmos w=0.3u l=10u
xnd nb nb vss vss sg13_lv_nmos w=0.3u l=5u

* cascode bias, 80 nA through a three-segment diode chain
* With three segments the dac_headroom block bench reads the DAC's source stack 70 mV and its cascode 156 mV
* above saturation at ss_cold, 1.08 V and a 0.42 V membrane (schematic).
xc1 c1 vcp vdd vdd sg13_lv_pmos w=0.15u l=10u
xc2 c2 vcp c1 vdd sg13_lv_pmos w=0.15u l=10u
xc3 vcp vcp c2 vdd sg13_lv_pmos w=0.15u l=10u
xnc vcp nb vss vss sg13_lv_nmos w=1.2u l=5u ng=4

* NMOS cascode bias from a second plain copy
* Eight long segments put vcn far enough above the copies' gate for their lowest segment to stay in
* saturation at ff_hot, where the gate sits near 0.26 V.
xq1 q1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
xq2 q2 vbp q1 vdd sg13_lv_pmos w=0.3u l=10u
xq3 vcn vbp q2 vdd sg13_lv_pmos w=0.3u l=10u
xv1 vcn vcn v1 vss sg13_lv_nmos w=0.15u l=10u
xv2 v1 vcn v2 vss sg13_lv_nmos w=0.15u l=10u
xv3 v2 vcn v3 vss sg13_lv_nmos w=0.15u l=10u
xv4 v3 vcn v4 vss sg13_lv_nmos w=0.15u l=10u
xv5 v4 vcn v5 vss sg13_lv_nmos w=0.15u l=10u
xv6 v5 vcn v6 vss sg13_lv_nmos w=0.15u l=10u
xv7 v6 vcn v7 vss sg13_lv_nmos w=0.15u l=10u
xv8 v7 vcn vss vss sg13_lv_nmos w=0.15u l=10u

* accurate copies: one cascoded unit into a low-voltage cascode NMOS mirror
* A plain NMOS copy gave 10 to 45% more than its input (see the comparator-bias note). Four-segment
* stacks under a wide cascode hold the copies within 0.5% for outputs from 0.25 V to 1 V.
xref vdd vbp vcp na spf_unit
xna na vcn a4 vss sg13_lv_nmos w=0.3u l=1u
xa4 a4 na a3 vss sg13_lv_nmos w=0.15u l=10u
xa3 a3 na a2 vss sg13_lv_nmos w=0.15u l=10u
xa2 a2 na a1 vss sg13_lv_nmos w=0.15u l=10u
xa1 a1 na vss vss sg13_lv_nmos w=0.15u l=10u

* comparator bias, five units as five fingers
xkc icmp vcn k4 vss sg13_lv_nmos w=1.5u l=1u ng=5
xk4 k4 na k3 vss sg13_lv_nmos w=0.75u l=10u ng=5
xk3 k3 na k2 vss sg13_lv_nmos w=0.75u l=10u ng=5
xk2 k2 na k1 vss sg13_lv_nmos w=0.75u l=10u ng=5
xk1 k1 na vss vss sg13_lv_nmos w=0.75u l=10u ng=5

* pulse generator bias, one unit
xlc ipls vcn l4 vss sg13_lv_nmos w=0.3u l=1u
xl4 l4 na l3 vss sg13_lv_nmos w=0.15u l=10u
xl3 l3 na l2 vss sg13_lv_nmos w=0.15u l=10u
xl2 l2 na l1 vss sg13_lv_nmos w=0.15u l=10u
xl1 l1 na vss vss sg13_lv_nmos w=0.15u l=10u

* leak reference, one cascoded unit sourced
xleak vdd vbp vcp ileak spf_unit
.ends spf_mirror
