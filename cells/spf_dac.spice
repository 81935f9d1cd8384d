* 4-bit synapse DAC, 1+2+4+8 units steered to out or dump
.subckt spf_dac vdd vss vbp vcp sel w3 w2 w1 w0 out dump

* bit gating, en = sel and w
xna0 enb0 sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnb0 enb0 w0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnc0 enb0 sel g0 vss sg13_lv_nmos w=0.3u l=0.13u
xnd0 g0 w0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip0 en0 enb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin0 en0 enb0 vss vss sg13_lv_nmos w=0.15u l=0.13u

xna1 enb1 sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnb1 enb1 w1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnc1 enb1 sel g1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd1 g1 w1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 en1 enb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin1 en1 enb1 vss vss sg13_lv_nmos w=0.15u l=0.13u

xna2 enb2 sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnb2 enb2 w2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnc2 enb2 sel g2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd2 g2 w2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip2 en2 enb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin2 en2 enb2 vss vss sg13_lv_nmos w=0.15u l=0.13u

xna3 enb3 sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnb3 enb3 w3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnc3 enb3 sel g3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd3 g3 w3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip3 en3 enb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xin3 en3 enb3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* units
xu0 vdd vbp vcp d0 spf_unit
xu1 vdd vbp vcp d1 spf_unit
xu2 vdd vbp vcp d1 spf_unit
xu3 vdd vbp vcp d2 spf_unit
xu4 vdd vbp vcp d2 spf_unit
xu5 vdd vbp vcp d2 spf_unit
xu6 vdd vbp vcp d2 spf_unit
xu7 vdd vbp vcp d3 spf_unit
xu8 vdd vbp vcp d3 spf_unit
xu9 vdd vbp vcp d3 spf_unit
xu10 vdd vbp vcp d3 spf_unit
xu11 vdd vbp vcp d3 spf_unit
xu12 vdd vbp vcp d3 spf_unit
xu13 vdd vbp vcp d3 spf_unit
xu14 vdd vbp vcp d3 spf_unit

* steering pairs
* The output switch is a 0.5 um device under a minimum-length segment. At 0.5 um it has no halo, so it reads
* gm/ID 5 with the membrane at 0.42 V at ss_cold, where a minimum-length device read 13.7. The halo segment
* cuts its off leakage about tenfold (to about 9 pA a millivolt of dump-to-membrane offset for the 32 off
* switches of a neuron at ff_hot), because the follower holds the dump line near the membrane.
* Dump switches keep the halo. Their source sits on the dump line, so they have overdrive to spare.
xso0 d0 en0 so0 vss sg13_lv_nmos w=0.15u l=0.5u
xsm0 so0 en0 out vss sg13_lv_nmos w=0.15u l=0.13u
xsd0 d0 enb0 dump vss sg13_lv_nmos w=0.15u l=0.13u
xso1 d1 en1 so1 vss sg13_lv_nmos w=0.15u l=0.5u
xsm1 so1 en1 out vss sg13_lv_nmos w=0.15u l=0.13u
xsd1 d1 enb1 dump vss sg13_lv_nmos w=0.15u l=0.13u
xso2 d2 en2 so2 vss sg13_lv_nmos w=0.15u l=0.5u
xsm2 so2 en2 out vss sg13_lv_nmos w=0.15u l=0.13u
xsd2 d2 enb2 dump vss sg13_lv_nmos w=0.15u l=0.13u
xso3 d3 en3 so3 vss sg13_lv_nmos w=0.15u l=0.5u
xsm3 so3 en3 out vss sg13_lv_nmos w=0.15u l=0.13u
xsd3 d3 enb3 dump vss sg13_lv_nmos w=0.15u l=0.13u
.ends spf_dac
