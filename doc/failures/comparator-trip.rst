The comparator's trip point moved with the corner
=================================================

In the first comparator, the second-stage NMOS sat at half the supply while the first-stage diode it copies
sat at 0.1 to 0.35 V. Drain-induced barrier lowering moved the rising trip point by -0.4 to -5 mV from corner to
corner, which alone broke the 80 ns delay budget on a 10 mV/us ramp.

Fix: a cascode on the second stage, biased so that the common-source device sees the drain voltage of the
first-stage diode. The rising trip now sits within 0.1 mV of vref at every corner (``cmp_delay``, tt, ss_cold
and ff_hot).
