The trimmed charge was measured across a reset
==============================================

After the quiet stretch moved synapse 0's start later, the trim deck printed a 97% error at tt. The second
spike of the trimmed phase fell after the second rst_n had already cleared the membrane, so the measured period
ran into the next phase.

Fix: the quiet stretch is 4 us and the second reset comes at 130 us, which leaves about 5 us beyond the second
spike at a 32 us spike period. The period is close to 32 us at every corner, because the trimmed charge is held
near 1.2 pC and the unit current is a copy of the bench current.
