The held charge read 15% low
============================

The first held runs of the drift bench, which released rst_n 20 us after the supply ramp and measured at once,
read 1.001 pC at 0 C and 1.011 pC at 70 C against 1.179 pC from the trim deck at 27 C with the same code.

Cause: the measurement subtracts the no-input current in vrst, taken over a quiet stretch just before synapse 0
starts. 25 us after the ramp that current is still 35% above its final 19.94 nA, and it falls through the
measured period, so the subtraction took 7 nA too much from a 40 nA input. A run at tt with no events read
27.06, 21.78, 20.15, 19.96 and 19.94 nA in the windows from 26, 30, 40, 50 and 60 us.

Fix: the held deck keeps rst_n low for 50 us, as the datasheet asks, and measures from 56 us on. The trim deck
already measured after 74 us, and the idle bench now averages from 60 us.
