* Membrane follower: holds the shared dump line at the membrane's voltage
.subckt spf_follower vdd vss vbp vcp mem dump
* vcp is not used. The tail has no headroom for a cascode at ss_cold with mem at 0.4 V, and the standing
* current needs no precision, so every source here is a plain copy of vbp.
xamp vdd vss vbp dump mem gate spf_follower_amp
xsink vdd vss vbp dump gate spf_follower_sink
.ends spf_follower

* PMOS-input amplifier; gate rises with inp (the diode side)
.subckt spf_follower_amp vdd vss vbp inp inn out

* tail, three 20 nA copies
xta1 ta1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xta2 ta2  vbp ta1  vdd sg13_lv_pmos w=0.3u l=10u
xta3 tail vbp ta2  vdd sg13_lv_pmos w=0.3u l=10u
xtb1 tb1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xtb2 tb2  vbp tb1  vdd sg13_lv_pmos w=0.3u l=10u
xtb3 tail vbp tb2  vdd sg13_lv_pmos w=0.3u l=10u
xtc1 tc1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xtc2 tc2  vbp tc1  vdd sg13_lv_pmos w=0.3u l=10u
xtc3 tail vbp tc2  vdd sg13_lv_pmos w=0.3u l=10u

* input pair, well on vdd
* The body effect lifts the tail to about 0.49 V at ff_hot with mem at 0.1 V, which keeps the output device
* saturated with the sink's gate at 0.3 V. 9 um2 a side is a compromise: a larger pair matches better but
* loads the dump line (phase margin at low dump current) and its gate current flows into mem at ff_hot.
* The output side is 7% wider, so the dump line sits about 2 mV below mem. At ff_hot the comparator's input
* and this pair push about 20 pA into a membrane at vrst, and the off output switches take it back out.
xpd  nd   inp tail vdd sg13_lv_pmos w=1.5u l=6u
xpo  out  inn tail vdd sg13_lv_pmos w=1.6u l=6u

* load mirror, a wide top segment over two narrow long ones on each side
* The kit's long NMOS reads gm/gds near 50 at this current. The top segment holds the long segments' drain
* near 0.1 V (a self-cascode), which lifts the gain about fourfold, and the long segments put nd in the middle
* of the sink's gate range.
xnd1 nd   nd  nd2  vss sg13_lv_nmos w=2u l=2u
xnd2 nd2  nd  nd3  vss sg13_lv_nmos w=0.5u l=10u
xnd3 nd3  nd  vss  vss sg13_lv_nmos w=0.5u l=10u
xno1 out  nd  no2  vss sg13_lv_nmos w=2u l=2u
xno2 no2  nd  no3  vss sg13_lv_nmos w=0.5u l=10u
xno3 no3  nd  vss  vss sg13_lv_nmos w=0.5u l=10u
.ends spf_follower_amp

* sink on the dump line with its Miller capacitor and standing current
.subckt spf_follower_sink vdd vss vbp dump gate

* sink, its gate between 0.15 and 0.41 V over the corners for 0.24 to 2.6 uA with the drain at 0.1 V
xs   dump gate vss  vss sg13_lv_nmos w=2u l=2u

* Miller capacitor, about 38 fF
* A nulling resistor would add margin, but an NMOS in triode on the sink's gate leaks its gate current
* into that node at ff_hot and moves the offset by several millivolts.
xcc  dump gate cap_cmim w=5u l=5u

* standing current, eleven 20 nA copies
* The sink's transconductance sets the second pole, so the loop needs about 0.24 uA in the sink when no
* synapse dumps to keep 45 degrees of margin.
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
xkk1 kk1  vbp vdd  vdd sg13_lv_pmos w=0.3u l=10u
xkk2 kk2  vbp kk1  vdd sg13_lv_pmos w=0.3u l=10u
xkk3 dump vbp kk2  vdd sg13_lv_pmos w=0.3u l=10u
.ends spf_follower_sink
