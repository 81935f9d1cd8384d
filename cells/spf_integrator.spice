* Membrane integrator with trim array, reset switch and leak sink
.subckt spf_integrator vdd vss mem vrst rst trim3 trim2 trim1 trim0 leak2 leak1 leak0 ileak

* base capacitor, 30 units less 0.15 pF
* The 0.15 pF is an estimate of the membrane parasitic (eight DAC outputs, comparator gate, wiring) until the neuron is drawn.
* Each capacitor is one square instance sized with the kit's area and fringe terms, a unit being 8.38 um square and 106.7 fF. Instances of the unit would match the layout better, but each carries the kit's 55 mOhm series resistor, and with some forty of them on mem the transient stops with a timestep too small.
xcb mem vss cap_cmim w=45.04u l=45.04u

* trim bits, 1, 2, 4 and 8 units on bottom-plate switches
* An off plate floats and follows mem, so whatever its switch leaks during a slow ramp reads as extra
* capacitance. Each switch is a stack of four minimum-length segments on one gate with its source at vrst, so
* an off stack sees -0.1 V of gate drive and its inner nodes pinch it further. At ff, 70 C that leaks about
* 90 times less than a single switch to vss of the same width. The plates' mean current over a spike period
* is zero, so returning them to vrst moves no charge measurement.
* Widths follow the bit weight for one settling time constant, about 3.4 ns at ss_cold.
xct0 mem b0 cap_cmim w=8.38u l=8.38u
xt0a b0 trim0 b0a vss sg13_lv_nmos w=0.15u l=0.13u
xt0b b0a trim0 b0b vss sg13_lv_nmos w=0.15u l=0.13u
xt0c b0b trim0 b0c vss sg13_lv_nmos w=0.15u l=0.13u
xt0d b0c trim0 vrst vss sg13_lv_nmos w=0.15u l=0.13u

xct1 mem b1 cap_cmim w=11.87u l=11.87u
xt1a b1 trim1 b1a vss sg13_lv_nmos w=0.3u l=0.13u
xt1b b1a trim1 b1b vss sg13_lv_nmos w=0.3u l=0.13u
xt1c b1b trim1 b1c vss sg13_lv_nmos w=0.3u l=0.13u
xt1d b1c trim1 vrst vss sg13_lv_nmos w=0.3u l=0.13u

xct2 mem b2 cap_cmim w=16.81u l=16.81u
xt2a b2 trim2 b2a vss sg13_lv_nmos w=0.6u l=0.13u
xt2b b2a trim2 b2b vss sg13_lv_nmos w=0.6u l=0.13u
xt2c b2b trim2 b2c vss sg13_lv_nmos w=0.6u l=0.13u
xt2d b2c trim2 vrst vss sg13_lv_nmos w=0.6u l=0.13u

xct3 mem b3 cap_cmim w=23.80u l=23.80u
xt3a b3 trim3 b3a vss sg13_lv_nmos w=1.2u l=0.13u
xt3b b3a trim3 b3b vss sg13_lv_nmos w=1.2u l=0.13u
xt3c b3b trim3 b3c vss sg13_lv_nmos w=1.2u l=0.13u
xt3d b3c trim3 vrst vss sg13_lv_nmos w=1.2u l=0.13u

* reset switch
* Minimum length again for the lowest off leakage at ff_hot. 2 um keeps it below 2 kOhm at ss_cold with mem at 0.42 V.
xrst mem rst vrst vss sg13_lv_nmos w=2u l=0.13u

* leak reference diode, source at vrst
* The diode and the units are stacks of four minimum-length segments, because a single long device sits at threshold with no gate drive at ff_hot and cannot be turned off.
* The diode is 40 fingers of the unit width, so the ratio holds against narrow-width effects.
xd0 ileak ileak d1 vss sg13_lv_nmos w=6u l=0.13u ng=40
xd1 d1 ileak d2 vss sg13_lv_nmos w=6u l=0.13u ng=40
xd2 d2 ileak d3 vss sg13_lv_nmos w=6u l=0.13u ng=40
xd3 d3 ileak vrst vss sg13_lv_nmos w=6u l=0.13u ng=40

* shared series switch from mem to the unit stacks, on while any leak bit is on
* With every bit off only this one narrow stack of ten minimum-length segments is left on mem, so the off leakage stays below 1 pA at ff_hot, where a unit stack alone leaks about 2 pA.
* any bit on
xo1 o1 leak0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo2 o2 leak1 o1 vdd sg13_lv_pmos w=0.3u l=0.13u
xo3 anyn leak2 o2 vdd sg13_lv_pmos w=0.3u l=0.13u
xo4 anyn leak0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo5 anyn leak1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo6 anyn leak2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo7 any anyn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xo8 any anyn vss vss sg13_lv_nmos w=0.15u l=0.13u

* series stack
xe0 mem any e0 vss sg13_lv_nmos w=0.15u l=0.13u
xe1 e0 any e1 vss sg13_lv_nmos w=0.15u l=0.13u
xe2 e1 any e2 vss sg13_lv_nmos w=0.15u l=0.13u
xe3 e2 any e3 vss sg13_lv_nmos w=0.15u l=0.13u
xe4 e3 any e4 vss sg13_lv_nmos w=0.15u l=0.13u
xe5 e4 any e5 vss sg13_lv_nmos w=0.15u l=0.13u
xe6 e5 any e6 vss sg13_lv_nmos w=0.15u l=0.13u
xe7 e6 any e7 vss sg13_lv_nmos w=0.15u l=0.13u
xe8 e7 any e8 vss sg13_lv_nmos w=0.15u l=0.13u
xe9 e8 any sink vss sg13_lv_nmos w=0.15u l=0.13u

* leak bit 0, one unit
* An off bit pulls its gates to vss rather than vrst, which cuts the off leakage about tenfold at ff_hot.
* The gate switches and inverters carry no current and are minimum size.
xi0p l0n leak0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi0n l0n leak0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs0on ileak leak0 g0 vss sg13_lv_nmos w=0.15u l=0.13u
xs0off g0 l0n vss vss sg13_lv_nmos w=0.15u l=0.13u
xu0a sink g0 u0a vss sg13_lv_nmos w=0.15u l=0.13u
xu0b u0a g0 u0b vss sg13_lv_nmos w=0.15u l=0.13u
xu0c u0b g0 u0c vss sg13_lv_nmos w=0.15u l=0.13u
xu0d u0c g0 vrst vss sg13_lv_nmos w=0.15u l=0.13u

* leak bit 1, two units as two fingers of the unit width
xi1p l1n leak1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi1n l1n leak1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs1on ileak leak1 g1 vss sg13_lv_nmos w=0.15u l=0.13u
xs1off g1 l1n vss vss sg13_lv_nmos w=0.15u l=0.13u
xu1a sink g1 u1a vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xu1b u1a g1 u1b vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xu1c u1b g1 u1c vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xu1d u1c g1 vrst vss sg13_lv_nmos w=0.3u l=0.13u ng=2

* leak bit 2, four units as four fingers
xi2p l2n leak2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi2n l2n leak2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs2on ileak leak2 g2 vss sg13_lv_nmos w=0.15u l=0.13u
xs2off g2 l2n vss vss sg13_lv_nmos w=0.15u l=0.13u
xu2a sink g2 u2a vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xu2b u2a g2 u2b vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xu2c u2b g2 u2c vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xu2d u2c g2 vrst vss sg13_lv_nmos w=0.6u l=0.13u ng=4
.ends spf_integrator
