* unit cell sweep, sg13_lv_pmos at 20 nA
vvdd vdd 0 {vdd}
iu g 0 20n
xm g g vdd vdd sg13_lv_pmos w=0.2u l=10u
.option method=gear reltol=1e-4
.control
foreach t 0 70
  option temp=$t
  foreach w 0.15u 0.2u 0.3u 0.4u
    alter @n.xm.nsg13_lv_pmos[w]=$w
    op
    let gmid = @n.xm.nsg13_lv_pmos[gm]/@n.xm.nsg13_lv_pmos[ids]
    echo T $t W $w gmid $&gmid vgs $&@n.xm.nsg13_lv_pmos[vgs] vdss $&@n.xm.nsg13_lv_pmos[vdss] vth $&@n.xm.nsg13_lv_pmos[vth]
  end
end
.endc
.end
