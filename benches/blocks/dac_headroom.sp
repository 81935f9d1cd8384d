* DAC headroom at full scale into a 0.42 V membrane
vvdd vdd 0 {vdd}
ibias ibias 0 {ibias}
rbias ibias 0 1g
xdut vdd 0 ibias vcp icmp ipls ileak sel0 c3 c2 c1 c0 out0 dump spf_core

* loads standing in for the comparator, pulse generator and leak reference
vcmp icmp 0 0.7
vpls ipls 0 0.7
vleak ileak 0 0.45

* code 15, selected, membrane held at 0.42 V
vhigh high 0 {vdd}
rsel high sel0 1k
rc3 high c3 1k
rc2 high c2 1k
rc1 high c1 1k
rc0 high c0 1k
vout vo 0 0.42
rout vo out0 1k
vdump dump vo 0

.option method=gear reltol=1e-4 rshunt=1e12
.control
op
* drain-end segment, cascode and output switch stack of the LSB and MSB units
let seg_lsb = @n.xdut.xdac0.xu0.xs3.nsg13_lv_pmos[vds] - @n.xdut.xdac0.xu0.xs3.nsg13_lv_pmos[vdss]
let seg_msb = @n.xdut.xdac0.xu14.xs3.nsg13_lv_pmos[vds] - @n.xdut.xdac0.xu14.xs3.nsg13_lv_pmos[vdss]
let casc_lsb = @n.xdut.xdac0.xu0.xc2.nsg13_lv_pmos[vds] - @n.xdut.xdac0.xu0.xc2.nsg13_lv_pmos[vdss]
let casc_msb = @n.xdut.xdac0.xu14.xc2.nsg13_lv_pmos[vds] - @n.xdut.xdac0.xu14.xc2.nsg13_lv_pmos[vdss]
let stack_margin_mv = min(seg_lsb, seg_msb)*1e3
let cascode_margin_mv = min(casc_lsb, casc_msb)*1e3
let switch_drop_mv = (@n.xdut.xdac0.xso3.nsg13_lv_nmos[vds] + @n.xdut.xdac0.xsm3.nsg13_lv_nmos[vds])*1e3
let full_scale_na = i(vout)*1e9
echo stack_margin_mv = $&stack_margin_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo switch_drop_mv = $&switch_drop_mv
echo full_scale_na = $&full_scale_na
.endc
.end
