* Current-starved spike and refractory one-shot
.subckt spf_pulse vdd vss fire clr ibias spike rst

* bias, 20 nA sunk by the mirror
xpd ibias ibias vdd vdd sg13_lv_pmos w=0.15u l=10u
* one copy for each timing node
xph ahold ibias vdd vdd sg13_lv_pmos w=0.15u l=10u
xps aspk ibias vdd vdd sg13_lv_pmos w=0.15u l=10u

* timing caps, emptied while fire is high and refilled at 20 nA
* A refill to the inverter threshold sets each time, so there is no latch for power-up to leave set.
xch ahold vss cap_cmim w=6.7u l=6.7u
xcs aspk vss cap_cmim w=3.3u l=3.3u
xnh ahold fire vss vss sg13_lv_nmos w=0.3u l=0.13u
xns aspk fire vss vss sg13_lv_nmos w=0.3u l=0.13u

* threshold inverters, long channels to limit the crowbar current on the slow ramp
xih1 hold ahold vdd vdd sg13_lv_pmos w=0.3u l=1u
xih2 hold ahold vss vss sg13_lv_nmos w=0.15u l=1u
xis1 spkraw aspk vdd vdd sg13_lv_pmos w=0.3u l=1u
xis2 spkraw aspk vss vss sg13_lv_nmos w=0.15u l=1u

* rst = hold or clr
xo1 o1 hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2 rstb clr o1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo3 rstb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xo4 rstb clr vss vss sg13_lv_nmos w=0.3u l=0.13u
xr1 rst rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2 rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u

* spike output buffer
xs1 spki spkraw vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs2 spki spkraw vss vss sg13_lv_nmos w=0.15u l=0.13u
xs3 spike spki vdd vdd sg13_lv_pmos w=1u l=0.13u
xs4 spike spki vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends spf_pulse
