* Membrane follower: holds the shared dump line at the membrane's voltage
.subckt spf_follower vdd vss vbp vcp mem dump
* vcp is not used. The tail has no headroom for a cascode at ss_cold with mem at 0.4 V, and the standing
* current needs no precision, so every source here is a plain copy of vbp.
xamp vdd vss vbp dump mem gate spf_follower_amp
xsink vdd vss vbp dump gate spf_follower_sink
.ends spf_follower

* PMOS-input amplifier; out rises with inp (the dump side)
* The mirror copies only a sixth of the dump side's current. The rest of the output side's load is a fixed
* current set from a replica, and since those sinks carry no signal they can be long and well matched. The
* mirror's own mismatch then counts for a sixth, and so does its slow pole, which costs little phase.
.subckt spf_follower_amp vdd vss vbp inp inn out

* tail, four 20 nA copies
xta1 ta1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xta2 ta2  vbp ta1  vdd sg13_lv_pmos w=0.3u l=10u
xta3 tail vbp ta2  vdd sg13_lv_pmos w=0.3u l=10u
xtb1 tb1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xtb2 tb2  vbp tb1  vdd sg13_lv_pmos w=0.3u l=10u
xtb3 tail vbp tb2  vdd sg13_lv_pmos w=0.3u l=10u
xtc1 tc1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xtc2 tc2  vbp tc1  vdd sg13_lv_pmos w=0.3u l=10u
xtc3 tail vbp tc2  vdd sg13_lv_pmos w=0.3u l=10u
xtd1 td1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xtd2 td2  vbp td1  vdd sg13_lv_pmos w=0.3u l=10u
xtd3 tail vbp td2  vdd sg13_lv_pmos w=0.3u l=10u

* input pair, well on vdd
* 12 um2 a side puts the pair's threshold mismatch near 0.9 mV (one sigma). More area loads the dump line
* and costs margin at 20 nA of dump current. The output side is 9% wider, so the dump line sits about 3.7 mV
* below mem at full dump current and ff_hot, where the off output switches then take back what the
* comparator's input and this pair push into a membrane at vrst.
xpd  nd   inp tail vdd sg13_lv_pmos w=2u l=6u
xpo  out  inn tail vdd sg13_lv_pmos w=2.18u l=6u

* mirror, six diode stacks against one copy
* At ff_hot the diodes sit at only 70 mV, so the copy runs about 18% above a sixth. The fixed sinks below
* are sized with that in.
xda1 nd   nd  da   vss sg13_lv_nmos w=2u l=1u
xda2 da   nd  vss  vss sg13_lv_nmos w=1u l=6u
xdb1 nd   nd  db   vss sg13_lv_nmos w=2u l=1u
xdb2 db   nd  vss  vss sg13_lv_nmos w=1u l=6u
xdc1 nd   nd  dc   vss sg13_lv_nmos w=2u l=1u
xdc2 dc   nd  vss  vss sg13_lv_nmos w=1u l=6u
xdd1 nd   nd  dd   vss sg13_lv_nmos w=2u l=1u
xdd2 dd   nd  vss  vss sg13_lv_nmos w=1u l=6u
xde1 nd   nd  de   vss sg13_lv_nmos w=2u l=1u
xde2 de   nd  vss  vss sg13_lv_nmos w=1u l=6u
xdf1 nd   nd  df   vss sg13_lv_nmos w=2u l=1u
xdf2 df   nd  vss  vss sg13_lv_nmos w=1u l=6u
xco1 out  nd  co   vss sg13_lv_nmos w=2u l=1u
xco2 co   nd  vss  vss sg13_lv_nmos w=1u l=6u

* replica current, half a unit
xr1  r1   vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xr2  r2   vbp r1   vdd sg13_lv_pmos w=0.3u l=10u
xr3  r3   vbp r2   vdd sg13_lv_pmos w=0.3u l=10u
xr4  r4   vbp r3   vdd sg13_lv_pmos w=0.3u l=10u
xr5  r5   vbp r4   vdd sg13_lv_pmos w=0.3u l=10u
xr6  ref  vbp r5   vdd sg13_lv_pmos w=0.3u l=10u

* replica diode, three stacks of a wide top over four long segments
xpa1 ref  ref pa1  vss sg13_lv_nmos w=1u l=1u
xpa2 pa1  ref pa2  vss sg13_lv_nmos w=1u l=10u
xpa3 pa2  ref pa3  vss sg13_lv_nmos w=1u l=10u
xpa4 pa3  ref pa4  vss sg13_lv_nmos w=1u l=10u
xpa5 pa4  ref vss  vss sg13_lv_nmos w=1u l=10u
xpb1 ref  ref pb1  vss sg13_lv_nmos w=1u l=1u
xpb2 pb1  ref pb2  vss sg13_lv_nmos w=1u l=10u
xpb3 pb2  ref pb3  vss sg13_lv_nmos w=1u l=10u
xpb4 pb3  ref pb4  vss sg13_lv_nmos w=1u l=10u
xpb5 pb4  ref vss  vss sg13_lv_nmos w=1u l=10u
xpc1 ref  ref pc1  vss sg13_lv_nmos w=1u l=1u
xpc2 pc1  ref pc2  vss sg13_lv_nmos w=1u l=10u
xpc3 pc2  ref pc3  vss sg13_lv_nmos w=1u l=10u
xpc4 pc3  ref pc4  vss sg13_lv_nmos w=1u l=10u
xpc5 pc4  ref vss  vss sg13_lv_nmos w=1u l=10u

* fixed sinks on the output side, nine replica stacks
* Three times the replica is 30 nA on paper. The replica's low drain voltage lifts it to 31 or 32 nA,
* which with the copy's 7 to 8 nA carries the output side's 40 nA.
xsa1 out  ref sa1  vss sg13_lv_nmos w=1u l=1u
xsa2 sa1  ref sa2  vss sg13_lv_nmos w=1u l=10u
xsa3 sa2  ref sa3  vss sg13_lv_nmos w=1u l=10u
xsa4 sa3  ref sa4  vss sg13_lv_nmos w=1u l=10u
xsa5 sa4  ref vss  vss sg13_lv_nmos w=1u l=10u
xsb1 out  ref sb1  vss sg13_lv_nmos w=1u l=1u
xsb2 sb1  ref sb2  vss sg13_lv_nmos w=1u l=10u
xsb3 sb2  ref sb3  vss sg13_lv_nmos w=1u l=10u
xsb4 sb3  ref sb4  vss sg13_lv_nmos w=1u l=10u
xsb5 sb4  ref vss  vss sg13_lv_nmos w=1u l=10u
xsc1 out  ref sc1  vss sg13_lv_nmos w=1u l=1u
xsc2 sc1  ref sc2  vss sg13_lv_nmos w=1u l=10u
xsc3 sc2  ref sc3  vss sg13_lv_nmos w=1u l=10u
xsc4 sc3  ref sc4  vss sg13_lv_nmos w=1u l=10u
xsc5 sc4  ref vss  vss sg13_lv_nmos w=1u l=10u
xsd1 out  ref sd1  vss sg13_lv_nmos w=1u l=1u
xsd2 sd1  ref sd2  vss sg13_lv_nmos w=1u l=10u
xsd3 sd2  ref sd3  vss sg13_lv_nmos w=1u l=10u
xsd4 sd3  ref sd4  vss sg13_lv_nmos w=1u l=10u
xsd5 sd4  ref vss  vss sg13_lv_nmos w=1u l=10u
xse1 out  ref se1  vss sg13_lv_nmos w=1u l=1u
xse2 se1  ref se2  vss sg13_lv_nmos w=1u l=10u
xse3 se2  ref se3  vss sg13_lv_nmos w=1u l=10u
xse4 se3  ref se4  vss sg13_lv_nmos w=1u l=10u
xse5 se4  ref vss  vss sg13_lv_nmos w=1u l=10u
xsf1 out  ref sf1  vss sg13_lv_nmos w=1u l=1u
xsf2 sf1  ref sf2  vss sg13_lv_nmos w=1u l=10u
xsf3 sf2  ref sf3  vss sg13_lv_nmos w=1u l=10u
xsf4 sf3  ref sf4  vss sg13_lv_nmos w=1u l=10u
xsf5 sf4  ref vss  vss sg13_lv_nmos w=1u l=10u
xsg1 out  ref sg1  vss sg13_lv_nmos w=1u l=1u
xsg2 sg1  ref sg2  vss sg13_lv_nmos w=1u l=10u
xsg3 sg2  ref sg3  vss sg13_lv_nmos w=1u l=10u
xsg4 sg3  ref sg4  vss sg13_lv_nmos w=1u l=10u
xsg5 sg4  ref vss  vss sg13_lv_nmos w=1u l=10u
xsh1 out  ref sh1  vss sg13_lv_nmos w=1u l=1u
xsh2 sh1  ref sh2  vss sg13_lv_nmos w=1u l=10u
xsh3 sh2  ref sh3  vss sg13_lv_nmos w=1u l=10u
xsh4 sh3  ref sh4  vss sg13_lv_nmos w=1u l=10u
xsh5 sh4  ref vss  vss sg13_lv_nmos w=1u l=10u
xsi1 out  ref si1  vss sg13_lv_nmos w=1u l=1u
xsi2 si1  ref si2  vss sg13_lv_nmos w=1u l=10u
xsi3 si2  ref si3  vss sg13_lv_nmos w=1u l=10u
xsi4 si3  ref si4  vss sg13_lv_nmos w=1u l=10u
xsi5 si4  ref vss  vss sg13_lv_nmos w=1u l=10u
.ends spf_follower_amp

* sink on the dump line with its Miller capacitor and standing current
.subckt spf_follower_sink vdd vss vbp dump gate

* sink
* Short, so its gate stays light and low enough at 2.4 uA for the output side of the pair.
xs   dump gate vss  vss sg13_lv_nmos w=1u l=0.5u

* Miller capacitor, about 65 fF
* No nulling resistor: cancelling the zero takes about 1/gm of the sink, 150 to 300 kOhm, which is tens of
* thousands of squares of rsil.
xcc  dump gate cap_cmim w=6.5u l=6.5u

* standing current, ten 20 nA copies
* The sink's transconductance sets the second pole, so the loop needs about 0.2 uA in the sink when no
* synapse dumps to keep 55 degrees with 100 fF more on the dump line.
xka1 ka1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xka2 ka2  vbp ka1  vdd sg13_lv_pmos w=0.3u l=10u
xka3 dump vbp ka2  vdd sg13_lv_pmos w=0.3u l=10u
xkb1 kb1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkb2 kb2  vbp kb1  vdd sg13_lv_pmos w=0.3u l=10u
xkb3 dump vbp kb2  vdd sg13_lv_pmos w=0.3u l=10u
xkc1 kc1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkc2 kc2  vbp kc1  vdd sg13_lv_pmos w=0.3u l=10u
xkc3 dump vbp kc2  vdd sg13_lv_pmos w=0.3u l=10u
xkd1 kd1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkd2 kd2  vbp kd1  vdd sg13_lv_pmos w=0.3u l=10u
xkd3 dump vbp kd2  vdd sg13_lv_pmos w=0.3u l=10u
xke1 ke1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xke2 ke2  vbp ke1  vdd sg13_lv_pmos w=0.3u l=10u
xke3 dump vbp ke2  vdd sg13_lv_pmos w=0.3u l=10u
xkf1 kf1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkf2 kf2  vbp kf1  vdd sg13_lv_pmos w=0.3u l=10u
xkf3 dump vbp kf2  vdd sg13_lv_pmos w=0.3u l=10u
xkg1 kg1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkg2 kg2  vbp kg1  vdd sg13_lv_pmos w=0.3u l=10u
xkg3 dump vbp kg2  vdd sg13_lv_pmos w=0.3u l=10u
xkh1 kh1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkh2 kh2  vbp kh1  vdd sg13_lv_pmos w=0.3u l=10u
xkh3 dump vbp kh2  vdd sg13_lv_pmos w=0.3u l=10u
xki1 ki1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xki2 ki2  vbp ki1  vdd sg13_lv_pmos w=0.3u l=10u
xki3 dump vbp ki2  vdd sg13_lv_pmos w=0.3u l=10u
xkj1 kj1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkj2 kj2  vbp kj1  vdd sg13_lv_pmos w=0.3u l=10u
xkj3 dump vbp kj2  vdd sg13_lv_pmos w=0.3u l=10u
.ends spf_follower_sink
