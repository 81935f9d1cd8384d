* A master-gate stack that reaches neither the supply nor another stack's drain
.subckt toy_core vdd vss vbp vcp sel out
xs1 n1 vbp float vdd sg13_lv_pmos w=0.3u l=10u
xs2 out vbp n1 vdd sg13_lv_pmos w=0.3u l=10u
xr float vss vss vss sg13_lv_nmos w=1u l=1u
.ends toy_core
