* 20 nA PMOS unit: three-segment source stack under a two-segment cascode stack
.subckt spf_unit vdd vbp vcp d
* source stack, 0.3 by 30 um in all
* Three 0.3 um segments rather than 0.15 um ones, because the kit draws a 4 nm width error for every
* instance; the one-unit Monte Carlo reads 1.1 to 1.3% here against 2.5% for two 0.15 um segments.
xs1 n1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
xs2 n2 vbp n1 vdd sg13_lv_pmos w=0.3u l=10u
xs3 n3 vbp n2 vdd sg13_lv_pmos w=0.3u l=10u
* cascode stack, 0.15 by 15 um
* Long enough for gm/ID near 10.4 at 0 C, short enough to leave the source stack its headroom at ss_cold.
xc1 n4 vcp n3 vdd sg13_lv_pmos w=0.15u l=10u
xc2 d vcp n4 vdd sg13_lv_pmos w=0.15u l=5u
.ends spf_unit
