* 20 nA PMOS unit: two-segment source stack under a cascode
.subckt spf_unit vdd vbp vcp d
* narrowest width, longest modelled length, so the drain segment runs as far above weak inversion as 20 nA allows
xs1 n1 vbp vdd vdd sg13_lv_pmos w=0.15u l=10u
* drain-end segment, the one in saturation
xs2 n2 vbp n1 vdd sg13_lv_pmos w=0.15u l=10u
* cascode, same size so it sits at the same gm/ID
xc d vcp n2 vdd sg13_lv_pmos w=0.15u l=10u
.ends spf_unit
