A plain NMOS copy gives the comparator too much current
=======================================================

In the comparator's block bench a plain 1:1 NMOS mirror, even at 10 um length, delivered 10 to 45% more than
its input, because the comparator holds its bias pin at 0.6 to 1.0 V while the mirror's diode sits near 0.23 V.
Every current in the comparator, and so its delay and hysteresis, follows that copy.

The block bench therefore uses an ideal 100 nA sink with 1 GOhm beside it. spf_mirror still feeds the
comparator and the pulse generator through plain NMOS copies, so in the neuron both run on somewhat more current
than their block benches assume. The delay only gets shorter. A cascoded copy is the fix, and it is open.
