* Test input: a toy core as an extraction writes it, with renumbered devices. Synapse 0's dump switches
* (bit 2's with drain and source swapped), an output switch and an enable inverter of synapse 0, and a
* dump switch of synapse 1.
.subckt toy_core vdd vss s0 dump out0
x0 xdac0_d0 xdac0_enb0 dump vss sg13_lv_nmos w=0.15u l=0.13u
x1 xdac0_d1 xdac0_enb1 dump vss sg13_lv_nmos w=0.15u l=0.13u
x2 dump xdac0_enb2 xdac0_d2 vss sg13_lv_nmos w=0.15u l=0.13u
x3 xdac0_d3 xdac0_enb3 dump vss sg13_lv_nmos w=0.15u l=0.13u
x4 xdac0_d0 xdac0_en0 xdac0_so0 vss sg13_lv_nmos w=0.15u l=0.5u
x5 xdac0_en0 xdac0_enb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
x6 xdac1_d0 xdac1_enb0 dump vss sg13_lv_nmos w=0.15u l=0.13u
x7 vdd s0 xdac0_enb0 vdd sg13_lv_pmos w=0.3u l=0.13u
.ends toy_core
