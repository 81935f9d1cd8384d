Off trim plates leaked their charge on slow ramps
=================================================

An off trim bit leaves its capacitor's bottom plate floating behind an NMOS switch to vss. The plate follows
mem up the ramp, and at ff and 70 C the single minimum-length switch leaks enough to pull it back toward vss,
so a slow ramp sees part of the off capacitance as well. The ``integ`` bench, which now ramps every code over
10 us and over 1 ms, read 2.92 pF against 4.04 pF at code 0 and 3.96 against 4.26 pF at code 11 at ff_hot,
after the static current of the reset switch had been taken out of the slow ramp.

Fix: each trim switch is a stack of four minimum-length segments on one gate with its source at vrst, so an off
stack sees -0.1 V of gate drive and body bias as well as the stack's own pinch-off. Widths are 0.15, 0.3, 0.6
and 1.2 um for bits 0 to 3, which gives every bit a time constant of about 3.4 ns at ss_cold. A plate
switched on from 0.4 V settles to 1% in 17 ns there, against 8 ns before, which the trim hides under the
4 us of clr that follows every change of code. The largest
shift between the two ramps is now 1.18% at ff_hot (code 0, every plate off) and 0.25% at code 11, the code
that the trim reaches there. At tt it is 0.04% and at ss_cold 0.001%.
