* spf_comparator input-referred noise, an estimate from .noise
* Out is held low so the hysteresis branch stays on and the loop stays open. A DC sweep puts inp at the
* trip point, and the input-referred density is integrated from 1 kHz to the preamplifier's own -3 dB
* bandwidth (bw_mhz). Drift slower than a millisecond acts as offset on a 10 to 100 us membrane cycle.
* The bench resistors are noiseless, and the default sparse solver is kept because KLU breaks .noise.
vddc vddc 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vrefp 1k noisy=0
* bias from spf_mirror's 100 nA cascoded sink, so its noise is included
vddb vddb 0 {vdd}
ibench vbp 0 {ibias}
rbench vbp 0 1g noisy=0
xbias vddb 0 vbp vcp ibp ipls ileak spf_mirror
xpls ipls ipls vddb vddb sg13_lv_pmos w=0.15u l=10u
vleak ileak 0 0.45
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
