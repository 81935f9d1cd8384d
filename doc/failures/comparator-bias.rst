A plain NMOS copy gives the comparator too much current
=======================================================

In the comparator's block bench a plain 1:1 NMOS mirror, even at 10 um length, delivered 10 to 45% more than
its input, because the comparator holds its bias pin at 0.6 to 1.0 V while the mirror's diode sits near 0.23 V.
Every current in the comparator, and so its delay and hysteresis, follows that copy.

The block bench therefore uses an ideal 100 nA sink with 1 GOhm beside it. The first spf_mirror fed the
comparator and the pulse generator through plain NMOS copies, so in the neuron both ran on more current than
their block benches assumed.

Fix: spf_mirror now feeds both through cascoded copies. One cascoded unit drives a low-voltage cascode NMOS
mirror of four-segment stacks under a wide cascode (xref, xna and xa1 to xa4), and the comparator's five units
and the pulse generator's one unit copy it (xkc, xk1 to xk4, xlc, xl1 to xl4). The comment beside them gives
the copies within 0.5% for outputs from 0.25 V to 1 V.
