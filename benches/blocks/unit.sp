* One-device sweep of sg13_lv_pmos at 20 nA, diode connected, at L = 10 um
vvdd vdd 0 {vdd}
iu g 0 20n
xm g g vdd vdd sg13_lv_pmos w=0.15u l=10u
.option method=gear reltol=1e-4
.control
* width sweep at both ends of the temperature range
foreach t 0 70
  option temp=$t
  foreach w 0.15u 0.2u 0.3u 0.4u
    alter @n.xm.nsg13_lv_pmos[w]=$w
    op
    let gmid = @n.xm.nsg13_lv_pmos[gm]/@n.xm.nsg13_lv_pmos[ids]
    echo T $t C, W $w: gm/ID $&gmid, Vsg $&@n.xm.nsg13_lv_pmos[vgs], Vdsat $&@n.xm.nsg13_lv_pmos[vdss], Vth $&@n.xm.nsg13_lv_pmos[vth]
  end
end

* the unit segment, 0.15 by 10 um
alter @n.xm.nsg13_lv_pmos[w]=0.15u
option temp=0
op
let gmid_unit_0c = @n.xm.nsg13_lv_pmos[gm]/@n.xm.nsg13_lv_pmos[ids]
let vdsat_unit_0c_mv = @n.xm.nsg13_lv_pmos[vdss]*1e3
echo gmid_unit_0c = $&gmid_unit_0c
echo vdsat_unit_0c_mv = $&vdsat_unit_0c_mv
option temp=70
op
let gmid_unit_70c = @n.xm.nsg13_lv_pmos[gm]/@n.xm.nsg13_lv_pmos[ids]
let vdsat_unit_70c_mv = @n.xm.nsg13_lv_pmos[vdss]*1e3
echo gmid_unit_70c = $&gmid_unit_70c
echo vdsat_unit_70c_mv = $&vdsat_unit_70c_mv
.endc
.end
