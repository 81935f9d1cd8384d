* The same core as extracted: devices renumbered, nets flattened with underscores, rc pieces split
.subckt toy_core vdd vss vbp vcp sel out
X0 xm0_n1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
X1 xm0_n1__1 vbp xm0_n2 vdd sg13_lv_pmos w=0.3u l=10u
X2 xm0_n3 vcp xm0_n2__2 vdd sg13_lv_pmos w=0.15u l=10u
X3 vbp__4 vcp xm0_n3 vdd sg13_lv_pmos w=0.15u l=5u
X4 xm1_n1 vbp vdd__1 vdd sg13_lv_pmos w=0.3u l=10u
X5 xm1_n2 vbp xm1_n1 vdd sg13_lv_pmos w=0.3u l=10u
X6 xm1_n3 vcp xm1_n2 vdd sg13_lv_pmos w=0.15u l=10u
X7 vbp vcp xm1_n3 vdd sg13_lv_pmos w=0.15u l=5u
X8 b1 vcp vdd vdd sg13_lv_pmos w=0.15u l=10u
X9 vcp vcp b1 vdd sg13_lv_pmos w=0.15u l=10u
X10 vcp bias vss vss sg13_lv_nmos w=1u l=5u
X11 bias bias vss vss sg13_lv_nmos w=1u l=5u
X12 tap vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
X22 bias vbp tap vdd sg13_lv_pmos w=0.3u l=10u
X23 sense tap vss vss sg13_lv_nmos w=0.15u l=1u
X24 xref_n1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
X25 xref_n1 vbp xref_n2 vdd sg13_lv_pmos w=0.3u l=10u
X26 xref_n3 vcp xref_n2 vdd sg13_lv_pmos w=0.15u l=10u
X27 na vcp xref_n3 vdd sg13_lv_pmos w=0.15u l=5u
X28 na na vss vss sg13_lv_nmos w=0.3u l=10u
X13 xu0_n1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
X14 xu0_n2 vbp xu0_n1 vdd sg13_lv_pmos w=0.3u l=10u
X15 xu0_n3 vcp xu0_n2 vdd sg13_lv_pmos w=0.15u l=10u
X16 d0 vcp xu0_n3 vdd sg13_lv_pmos w=0.15u l=5u
X17 selb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X18 selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u
X19 d0__1 sel out vss sg13_lv_nmos w=0.15u l=0.5u
X20 dump selb d0 vss sg13_lv_nmos w=0.15u l=0.13u
X21 dump dump vss vss sg13_lv_nmos w=1u l=1u
R0 xm0_n1 xm0_n1__1 0.4
R1 xm0_n2 xm0_n2__2 0.4
R2 vbp vbp__4 1.1
R3 vdd vdd__1 0.2
R4 d0 d0__1 0.7
C0 xm0_n1 vss 0.21f
C1 d0 vss 1.3f
C2 vcp vss 2.4f
.ends toy_core
