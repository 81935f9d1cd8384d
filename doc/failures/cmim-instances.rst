Many capacitor instances on the membrane stopped the transient
==============================================================

With the membrane capacitor built from some forty unit cap_cmim instances, the transient stopped at ss_cold
with "timestep too small" at the vrst source. Each kit instance carries a 55 mOhm series resistor, and forty of
them in parallel on one node made the step control fail. A test with the resistor raised to 10 Ohm ran clean.

Fix: one square instance for the base and one for each trim bit, each sized from the kit's area and fringe
terms (a unit is 8.38 um square, 106.7 fF). The drawn array will use unit cells, so the extracted netlist may
meet this again.
