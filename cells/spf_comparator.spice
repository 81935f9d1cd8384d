* spf_comparator: two-stage continuous-time comparator (first cut)
*
* Ports: vdd vss inp vref ibias out
*   inp   membrane, 0.1 to 0.45 V; loaded by one gate only (XMPI)
*   vref  0.40 V; reaches the input pair through the rsil / cap_cmim low pass
*   ibias spf_mirror sinks 100 nA from this pin; XMPB is the PMOS diode that
*         carries it, and every PMOS current source below is a copy of it
*         (same unit w=0.3u l=0.5u, 100 nA each)
*   out   CMOS; high when inp is above vref
*
* Stage 1, the preamplifier: the five-transistor OTA with a PMOS input pair
*   in its own n-well (body tied to the pair's common source, tail). Tail
*   1.2 uA. inp drives the diode side (nd), so n1 rises with inp. The NMOS
*   load at n1 is split: a mirror part (XMNM, alpha = 11/12) and a
*   diode-connected part (XMNC, beta = 1/12). The diode sets a low gain,
*   about (1 + alpha) / (2 beta) times gm_p / gm_n, 8 to 11 at the corners,
*   fixed by a ratio of like devices, and clamps the upward swing of n1 to
*   the diode's Vgs. There is no band-limit capacitor.
*   At balance (inp = vref) n1 = nd, since alpha + beta = 1.
*   At rest (inp = 0.1 V) the vref side of the pair carries almost nothing
*   and the mirror holds n1 at vss: the diode clamps only the upward swing.
*   The recovery from 20 us at rest is inside cmp_delay's delay figure.
*   Mismatch: the stage-1 NMOS load (w=0.15u l=1u units, kept small for
*   speed) dominates the random offset, about 3.8 mV sigma at tt.
* Stage 2: NMOS common source XMN2 (gate n1) with a cascode XMNK and a PMOS
*   current-source load. XMN2 has the current density of XMND, and the
*   cascode holds its drain at nd's level (XMC1 / XMC2 make the cascode's
*   gate), so it copies XMND exactly and the rising trip sits at the
*   stage-1 balance point, inp = vref, at every corner (without the cascode
*   XMN2's drain sits at vdd/2 against nd's 0.1 to 0.35 V, and DIBL moved
*   the trip by -0.4 to -5 mV from corner to corner).
*   Hysteresis, one-sided: the load is 8 x 100 nA while out is low; when out
*   goes high XMPS cuts the 5 x 100 nA branch XMPH off, leaving 3 x 100 nA,
*   so n1 must fall by n Vt ln(8/3) (about 33 mV; 2.4 to 6.8 mV at the
*   input, static, from ss_cold to ff_hot) before out falls back: the rising trip stays at vref and only the
*   falling trip moves (a symmetric hysteresis of 2 mV alone would cost
*   100 ns of the 80 ns delay budget on a 10 mV/us ramp).
* Stage 3: output inverter.
*
* Static current: 100 nA reference + 1.2 uA tail + 100 nA cascode bias;
* stage 2 draws its 800 nA only around and after a trip (at rest n1 is low,
* XMN2 is off and n2 sits at vdd).
*
.subckt spf_comparator vdd vss inp vref ibias out
* bias diode (100 nA from spf_mirror)
XMPB  ibias ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=1
* vref low pass: rsil about 1.4 kOhm, cap_cmim 20 um x 20 um about 0.6 pF
XRF   vref  vr    vss        rsil w=0.5u l=100u
XCF   vr    vss              cap_cmim w=20u l=20u
* stage 1: tail 12 x 100 nA; input pair in its own n-well (body = tail)
XMPT  tail  ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=12
XMPI  nd    inp   tail  tail sg13_lv_pmos w=16u l=1u m=1
XMPR  n1    vr    tail  tail sg13_lv_pmos w=16u l=1u m=1
XMND  nd    nd    vss   vss  sg13_lv_nmos w=0.15u l=1u m=12
XMNM  n1    nd    vss   vss  sg13_lv_nmos w=0.15u l=1u m=11
XMNC  n1    n1    vss   vss  sg13_lv_nmos w=0.15u l=1u m=1
* stage 2: cascoded NMOS common source, 16 units = 8 x 100 nA at XMND's density
XMN2  nc    n1    vss   vss  sg13_lv_nmos w=0.15u l=1u m=16
XMNK  n2    vc2   nc    vss  sg13_lv_nmos w=0.15u l=0.5u m=8
* cascode gate: 100 nA through XMC2 (density of XMNK) over XMC1 (density of XMND)
XMPC  vc2   ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=1
XMC2  vc2   vc2   vc1   vss  sg13_lv_nmos w=0.15u l=0.5u m=1
XMC1  vc1   vc1   vss   vss  sg13_lv_nmos w=0.15u l=1u m=2
* load: 3 x 100 nA always, 5 x 100 nA more while out is low
XMP2  n2    ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=3
XMPH  nh    ibias vdd   vdd  sg13_lv_pmos w=0.3u l=0.5u m=5
XMPS  n2    out   nh    vdd  sg13_lv_pmos w=0.5u l=0.13u m=1
* output inverter
XMNO  out   n2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u m=1
XMPO  out   n2    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u m=1
.ends spf_comparator
