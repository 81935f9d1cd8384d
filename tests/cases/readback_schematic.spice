* Two-unit master, cascode bias and one DAC unit, drawn as a schematic
.subckt toy_unit vdd vbp vcp d
* listed from the drain end, and with drain and source swapped, as LVS allows
xs2 n1 vbp n2 vdd sg13_lv_pmos w=0.3u l=10u
xs1 n1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
xc1 n3 vcp n2 vdd sg13_lv_pmos w=0.15u l=10u
xc2 d vcp n3 vdd sg13_lv_pmos
+ w=0.15u l=5u
.ends toy_unit

.subckt toy_core vdd vss vbp vcp sel out
xm0 vdd vbp vcp vbp toy_unit
xm1 vdd vbp vcp vbp toy_unit
xb1 b1 vcp vdd vdd sg13_lv_pmos w=0.15u l=10u
xb2 vcp vcp b1 vdd sg13_lv_pmos w=0.15u l=10u
xnb vcp bias vss vss sg13_lv_nmos w=1u l=5u
xnd bias bias vss vss sg13_lv_nmos w=1u l=5u
* a plain copy in two segments, split by a tap that drives a gate
xpb1 tap vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
xpb2 bias vbp tap vdd sg13_lv_pmos w=0.3u l=10u
xsense sense tap vss vss sg13_lv_nmos w=0.15u l=1u
xu0 vdd vbp vcp d0 toy_unit
* reference unit into an NMOS diode
xref vdd vbp vcp na toy_unit
xna na na vss vss sg13_lv_nmos w=0.3u l=10u
xip selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xso d0 sel out vss sg13_lv_nmos w=0.15u l=0.5u
xsd dump selb d0 vss sg13_lv_nmos w=0.15u l=0.13u
xdump dump dump vss vss sg13_lv_nmos w=1u l=1u
cw vcp vss 60f
.ends toy_core
