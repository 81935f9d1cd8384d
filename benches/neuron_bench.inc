* Whole-neuron fixture: supplies, references, clock, logic and its bridges
* Each deck adds the supply, the bias sink, rst_n, events, weights, leak, trim_in and trim_load.
.include cells/spf_neuron.spice

* A 1 TOhm shunt on every node gives the nodes that only a sub-nA current defines (floating trim
* plates, gates of off switches) a path to ground. It adds under 1 pA on any node, well below the
* leak and the switch leakage. The decks start from a supply ramp, so no operating point is solved.
.option rshunt=1e12

* Tighter voltage and charge tolerances than the defaults. Without them select and spike edges stopped
* the transient with a timestep too small at several corners and samples once spf_core was extracted.
* The decks set a maximum step of 50 ns, and the trim deck tightens chgtol to 1e-16. With 100 ns the second tt sample of the trim deck stopped at a
* spike edge during the search; 20, 50 and 70 ns each finished it. With the clock below, a trim run at tt
* read the same charges with a 100 ns step as with 20 ns, within 0.005%.
.option vntol=1e-7 chgtol=1e-15

* bench references through 1 kOhm
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vvrst vrst_src 0 {vrst}
rvrst vrst_src vrst 1k

* static level through the bench source impedance
.subckt pin out level=0
vsrc src 0 {level}
rsrc src out 1k
cload out 0 10f
.ends pin

* a code on trim_in3 to trim_in0, most significant bit first
.subckt trim_pins in3 in2 in1 in0 code=0
x3 in3 pin level={vdd*floor(code/8)}
x2 in2 pin level={vdd*(floor(code/4) - 2*floor(code/8))}
x1 in1 pin level={vdd*(floor(code/2) - 2*floor(code/4))}
x0 in0 pin level={vdd*(code - 2*floor(code/2))}
.ends trim_pins

* one level on the weights of synapses 1 to 7
.subckt weights w1_3 w1_2 w1_1 w1_0 w2_3 w2_2 w2_1 w2_0 w3_3 w3_2 w3_1 w3_0 w4_3 w4_2 w4_1 w4_0
+ w5_3 w5_2 w5_1 w5_0 w6_3 w6_2 w6_1 w6_0 w7_3 w7_2 w7_1 w7_0 level=0
vsrc src 0 {level}
r13 src w1_3 1k
r12 src w1_2 1k
r11 src w1_1 1k
r10 src w1_0 1k
r23 src w2_3 1k
r22 src w2_2 1k
r21 src w2_1 1k
r20 src w2_0 1k
r33 src w3_3 1k
r32 src w3_2 1k
r31 src w3_1 1k
r30 src w3_0 1k
r43 src w4_3 1k
r42 src w4_2 1k
r41 src w4_1 1k
r40 src w4_0 1k
r53 src w5_3 1k
r52 src w5_2 1k
r51 src w5_1 1k
r50 src w5_0 1k
r63 src w6_3 1k
r62 src w6_2 1k
r61 src w6_1 1k
r60 src w6_0 1k
r73 src w7_3 1k
r72 src w7_2 1k
r71 src w7_1 1k
r70 src w7_0 1k
.ends weights

* 1 MHz clock for the logic, which uses its rising edges only. Each rising edge crosses vdd/2 at a corner of
* the waveform, 0.07 ns before the whole microsecond, so the solver lands on the crossing and the logic sees the
* edge 1 ns later through its bridge. The ramps around that corner take 40 and 200 ns and the fall takes
* 760 ns. A pulse with 2 ns edges put two breakpoints 2 ns apart at every edge, after which ngspice cuts its
* step to a tenth of the gap, and those edges made about 40% of a trim run's time points.
vclk clk_src 0 pwl(0 0 0.96u 0 1u {vdd/2+1m} 1.2u {vdd} 1.96u 0) r=0.96u
rclk clk_src clk 1k
cclk clk 0 10f

* logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spf_ctrl.vvp"]

ain [clk rst_n ev7 ev6 ev5 ev4 ev3 ev2 ev1 ev0 w0_3 w0_2 w0_1 w0_0 leak2 leak1 leak0
+ trim_in3 trim_in2 trim_in1 trim_in0 trim_load spike]
+ [d_clk d_rst_n d_ev7 d_ev6 d_ev5 d_ev4 d_ev3 d_ev2 d_ev1 d_ev0 d_w0_3 d_w0_2 d_w0_1 d_w0_0
+ d_leak2 d_leak1 d_leak0 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_load d_spike] to_logic

actrl [d_clk d_rst_n d_ev7 d_ev6 d_ev5 d_ev4 d_ev3 d_ev2 d_ev1 d_ev0 d_w0_3 d_w0_2 d_w0_1 d_w0_0
+ d_leak2 d_leak1 d_leak0 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_load d_spike]
+ [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code0_3 d_code0_2 d_code0_1 d_code0_0
+ d_trim3 d_trim2 d_trim1 d_trim0 d_leak_en2 d_leak_en1 d_leak_en0 d_clr d_ready] ctrl

aout [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code0_3 d_code0_2 d_code0_1 d_code0_0
+ d_trim3 d_trim2 d_trim1 d_trim0 d_leak_en2 d_leak_en1 d_leak_en0 d_clr d_ready]
+ [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 code0_3 code0_2 code0_1 code0_0
+ trim3 trim2 trim1 trim0 leak_en2 leak_en1 leak_en0 clr ready] to_analog

* analog top
xn vdd 0 ibias vref vrst
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 code0_3 code0_2 code0_1 code0_0
+ trim3 trim2 trim1 trim0 leak_en2 leak_en1 leak_en0 clr
+ w1_3 w1_2 w1_1 w1_0 w2_3 w2_2 w2_1 w2_0 w3_3 w3_2 w3_1 w3_0 w4_3 w4_2 w4_1 w4_0
+ w5_3 w5_2 w5_1 w5_0 w6_3 w6_2 w6_1 w6_0 w7_3 w7_2 w7_1 w7_0
+ spike mem spf_neuron
cspike spike 0 20f
