cmpnoise: spf_comparator input-referred noise, an estimate from .noise
* signoff supplies the models, the cells and .param vdd, vref, vrst, ibias.
*
* vn_uv is an estimate from .noise (small-signal noise at one operating
* point), not a transient noise simulation.
*
* Setup: out is held low by a 0 V source, so the hysteresis branch stays
* on (the state in which the comparator waits for the rising membrane) and
* the output inverter cannot close the positive feedback loop. A DC sweep
* then finds the inp at which n2, the stage-2 output, crosses vdd/2; vin is
* set there, which leaves the first stage at its trip point (n1 at stage 2's
* threshold), and .noise runs from that operating point with v(xdut.n2) as
* the output and vin as the input. The input-referred density is integrated
* from 1 kHz to f1, the preamplifier's own -3 dB bandwidth (inp to n1,
* measured by .ac at the same point and printed as bw_mhz). The band starts
* at 1 kHz because a membrane cycle lasts 10 to 100 us; drift slower than a
* millisecond acts as offset, not noise.
* The bench's own resistors are noiseless (noisy=0) and the ibias sink is an
* ideal current source: vn_uv is the comparator's noise alone, the rsil in
* its vref low pass included (rsil_noise_pct, its share of the output noise
* power, shows that rsil's noise is in the analysis).
* The default sparse solver is used (.options sparse), not KLU.
vddc vddc 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefp 1k noisy=0
ibs ibp 0 {ibias/2}
rbs ibp 0 1g noisy=0
vin inp 0 {vref} ac 1
xdut vddc 0 inp vrefp ibp out spf_comparator
vout out 0 0
ehalf vhalf 0 vddc 0 0.5
.options sparse
.control
let vtrip = -1
dc vin 0.39 0.41 0.01m
meas dc vtrip when v(xdut.n2)=v(vhalf)
if vtrip lt 0
  echo cmpnoise: no trip point found in the DC sweep, so no noise figure
  quit
end
alter vin dc = vtrip
op
print v(inp) v(xdut.n1) v(xdut.nd) v(xdut.n2)
ac dec 20 1k 1g
let g1 = mag(v(xdut.n1))
let f1 = -1
meas ac g1lo find g1 at=1k
let g1n = g1/g1lo
meas ac f1 when g1n=0.7071
if f1 lt 0
  echo cmpnoise: no -3 dB point of the first stage found, so no noise figure
  quit
end
let bw_mhz = f1/1e6
print bw_mhz
noise v(xdut.n2) vin dec 20 1k $&f1 1
let vn_uv = inoise_total*1e6
print vn_uv
let rsil_out = "onoise_total_n.xdut.xrf.nr1 "
let rsil_noise_pct = 100*(rsil_out/onoise_total)^2
print rsil_noise_pct
if rsil_out le 0
  echo cmpnoise: the rsil in the vref low pass shows no noise in .noise
end
.endc
.end
