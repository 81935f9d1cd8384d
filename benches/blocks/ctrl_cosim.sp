* spf_ctrl in d_cosim with a behavioural neuron stand-in

vvdd vdd 0 {vdd}
vvrst vrst_src 0 {vrst}
rvrst vrst_src vrst 1k

* Static input pin through the bench source impedance
.subckt pin out level=0
vsrc src 0 {level}
rsrc src out 1k
cload out 0 10f
.ends

* Clock and reset
* rst_n is released 0.25 us before a rising clock edge, so the two never meet in the bridges.
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclk clk_src clk 1k
cclk clk 0 10f
vrst_n rst_n_src 0 pwl(0 0 2.249u 0 2.251u {vdd})
rrst_n rst_n_src rst_n 1k
crst_n rst_n 0 10f

* Events after ready
vev3 ev3_src 0 pwl(0 0 64.249u 0 64.251u {vdd} 65.249u {vdd} 65.251u 0)
rev3 ev3_src ev3 1k
cev3 ev3 0 10f
vev0 ev0_src 0 pwl(0 0 66.249u 0 66.251u {vdd} 68.249u {vdd} 68.251u 0)
rev0 ev0_src ev0 1k
cev0 ev0 0 10f
xev7 ev7 pin level=0
xev6 ev6 pin level=0
xev5 ev5 pin level=0
xev4 ev4 pin level=0
xev2 ev2 pin level=0
xev1 ev1 pin level=0

* Weight 5 on synapse 0, leak 3, no stored trim
xw0_3 w0_3 pin level=0
xw0_2 w0_2 pin level={vdd}
xw0_1 w0_1 pin level=0
xw0_0 w0_0 pin level={vdd}
xleak2 leak2 pin level=0
xleak1 leak1 pin level={vdd}
xleak0 leak0 pin level={vdd}
xtrim_in3 trim_in3 pin level=0
xtrim_in2 trim_in2 pin level=0
xtrim_in1 trim_in1 pin level=0
xtrim_in0 trim_in0 pin level=0
xtrim_load trim_load pin level=0

* Logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spf_ctrl.vvp"]

ain [clk rst_n ev7 ev6 ev5 ev4 ev3 ev2 ev1 ev0 w0_3 w0_2 w0_1 w0_0 leak2 leak1 leak0
+ trim_in3 trim_in2 trim_in1 trim_in0 trim_load spike]
+ [d_clk d_rst_n d_ev7 d_ev6 d_ev5 d_ev4 d_ev3 d_ev2 d_ev1 d_ev0 d_w0_3 d_w0_2 d_w0_1 d_w0_0
+ d_leak2 d_leak1 d_leak0 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_load d_spike] to_logic

adut [d_clk d_rst_n d_ev7 d_ev6 d_ev5 d_ev4 d_ev3 d_ev2 d_ev1 d_ev0 d_w0_3 d_w0_2 d_w0_1 d_w0_0
+ d_leak2 d_leak1 d_leak0 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_load d_spike]
+ [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code0_3 d_code0_2 d_code0_1 d_code0_0
+ d_trim3 d_trim2 d_trim1 d_trim0 d_leak_en2 d_leak_en1 d_leak_en0 d_clr d_ready] ctrl

aout [d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code0_3 d_code0_2 d_code0_1 d_code0_0
+ d_trim3 d_trim2 d_trim1 d_trim0 d_leak_en2 d_leak_en1 d_leak_en0 d_clr d_ready]
+ [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 code0_3 code0_2 code0_1 code0_0
+ trim3 trim2 trim1 trim0 leak_en2 leak_en1 leak_en0 clr ready] to_analog

* Neuron stand-in, behavioural and for this bench only
* Synapse 0 charges a 4 pF membrane at code0 x 20 nA while sel0 is high. The
* threshold scales with the trim as the capacitor array would, with 30 + code
* units of 107 fF, so code 7 is the largest that fires on 1.2 pC.
cmem mem 0 4p
* 1e15 ohm only gives the membrane a DC path for the operating point.
rmem mem vrst 1e15
bsyn 0 mem i = 20n * v(sel0) / v(vdd)
+ * (8 * v(code0_3) + 4 * v(code0_2) + 2 * v(code0_1) + v(code0_0)) / v(vdd)
bhold mem vrst i = 1m * (v(mem) - v(vrst)) * max(v(clr), v(spike)) / v(vdd)
bth th 0 v = v(vrst) + ({vref} - v(vrst)) * 107f / 4p
+ * (30 + (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd))
bcmp over 0 v = v(mem) - v(th)
aspike over 0 0 spike fire_pulse
.model fire_pulse oneshot(cntl_array=[0 1] pw_array=[0.5u 0.5u] clk_trig=0 pos_edge_trig=true
+ retrig=false out_low=0 out_high={vdd} rise_time=2n fall_time=2n)

.control
* Figures
save vdd rst_n ready trim3 trim2 trim1 trim0 sel0 sel3 clr mem th spike
tran 10n 74u

* Quiet measures, so the log carries only the two figures
meas tran release when v(rst_n)=0.6 rise=1 > /dev/null
meas tran ready_at when v(ready)=0.6 rise=1 > /dev/null
let last = length(time) - 1
let half = v(vdd)[last] / 2
let trim_code = 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half)
+ + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let ready_us = (ready_at - release) * 1e6
print trim_code
print ready_us
.endc
.end
