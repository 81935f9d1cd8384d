The readback's operating point failed with the membrane free
============================================================

In the first full run, three of the twelve readback runs stopped with "timestep too small", and a later run at
ss_cold, 70 C and 1.08 V found no operating point at all.

Cause: the readback drove clr low from the start, so at the operating point the membrane had nothing to set
its voltage but leakage, and the comparator and pulse generator around it could settle either way.

Fix: clr is high at the operating point and falls at 0.5 us, before the first event, and it is set low again
for the second operating point, where the bench holds the membrane at 0.42 V. All twelve runs then finish at
every corner, and a run takes under a minute instead of three.
