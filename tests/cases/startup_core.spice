* Test input: a toy core as an extraction writes it, with renumbered devices, the dump loads of
* synapses 0 and 1 as NMOS diodes to ground (one with drain and source swapped) and a steering switch.
.subckt toy_core vdd vss s0
x0 xdac0_dump xdac0_enb0 xdac0_d0 vss sg13_lv_nmos w=0.15u l=0.13u
x1 vss xdac0_dump xdac0_dump vss sg13_lv_nmos w=1u l=1u
x2 xdac1_dump xdac1_dump vss vss sg13_lv_nmos w=1u l=1u
x3 vdd s0 xdac0_enb0 vdd sg13_lv_pmos w=0.15u l=0.13u
.ends toy_core
