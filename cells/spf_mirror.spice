* Low-voltage cascode master, cascode bias and bias copies
.subckt spf_mirror vdd vss vbp vcp icmp ipls ileak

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
xp1 p1 vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
xp2 nb vbp p1 vdd sg13_lv_pmos w=0.15u l=10u
* long NMOS so the copies sit in moderate inversion, 20 nA each
xnd nb nb vss vss sg13_lv_nmos w=0.3u l=5u

* cascode bias, 80 nA through a three-segment diode chain
* Three segments at four units drop the drain-end unit segment to about 50 mV above its saturation voltage.
xc1 c1 vcp vdd vdd sg13_lv_pmos w=0.15u l=10u
xc2 c2 vcp c1 vdd sg13_lv_pmos w=0.15u l=10u
xc3 vcp vcp c2 vdd sg13_lv_pmos w=0.15u l=10u
xnc0 vcp nb vss vss sg13_lv_nmos w=0.3u l=5u
xnc1 vcp nb vss vss sg13_lv_nmos w=0.3u l=5u
xnc2 vcp nb vss vss sg13_lv_nmos w=0.3u l=5u
xnc3 vcp nb vss vss sg13_lv_nmos w=0.3u l=5u

* comparator bias, 100 nA sunk
xncmp0 icmp nb vss vss sg13_lv_nmos w=0.3u l=5u
xncmp1 icmp nb vss vss sg13_lv_nmos w=0.3u l=5u
xncmp2 icmp nb vss vss sg13_lv_nmos w=0.3u l=5u
xncmp3 icmp nb vss vss sg13_lv_nmos w=0.3u l=5u
xncmp4 icmp nb vss vss sg13_lv_nmos w=0.3u l=5u

* pulse generator bias, 20 nA sunk
xnpls ipls nb vss vss sg13_lv_nmos w=0.3u l=5u

* leak reference, one cascoded unit sourced
xleak vdd vbp vcp ileak spf_unit
.ends spf_mirror
