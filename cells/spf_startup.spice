* Start-up of the weight mirror's gate lines
.subckt spf_startup vdd vss vbp vcp

* plain copy of the master, one unit's source stack
* It carries 20 nA once vbp has settled and nothing once vbp rides up with the supply.
xs1 s1 vbp vdd vdd sg13_lv_pmos w=0.3u l=10u
xs2 s2 vbp s1 vdd sg13_lv_pmos w=0.3u l=10u
xs3 sense vbp s2 vdd sg13_lv_pmos w=0.3u l=10u

* sense holds low through the ramp
* 37 fF keeps sense low against the copy's drain and the inverter gate, which couple it to vdd. It also
* sets the charge (about 20 fC) that the copy must deliver before the pulldowns let go. A 3 by 3 um cap
* with 10 um pulldowns released vbp early at ff_hot and left the master 21% short after a 5 us ramp.
xcs sense vss cap_cmim w=5u l=5u

* kick is on until the copy conducts
xip kick sense vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xin kick sense vss vss sg13_lv_nmos w=0.15u l=0.5u

* current-limited pulldowns
* Long and narrow, so vbp is pulled with about 1 uA (0.8 to 1.3 uA over the corners) and cannot run far
* below its final value before the copy releases it. The vcp device is shorter because the cascode chain must be taken down
* as well, or the master stays off behind its cascode.
xdb vbp kick tail vss sg13_lv_nmos w=0.15u l=20u
xdc vcp kick tail vss sg13_lv_nmos w=0.15u l=15u

* tail switch and leakage cut
* Once off, tail is pulled to vdd, so both pulldowns see their gate 0.5 V or more below the source. A long
* NMOS at zero gate voltage leaks about 1 nA at ff and 70 C, 0.5% of the master current.
xdx tail kick vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt tail kick vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends spf_startup
