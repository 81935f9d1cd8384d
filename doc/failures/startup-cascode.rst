Start-up is held back by the cascode line
=========================================

The startup figure stood at 14.1, 14.2 and 13.2 us (schematic, first cut). Once the deck found the dump load
by its nets, the same row read 45.4, 46.6 and 41.9 us on the extracted core at tt, ss_cold and ff_hot, and
39.5 us on the schematic at tt (``signoff sim signoff/spenfire.toml startup``, on the working tree after commit
ed70ac9), against the limit of 50 us.

Cause: the figure of 14 us came from the first cut's mirror, before the master got its low-voltage cascode
and the cascode-bias branch. In the present mirror the cascode line vcp is the gate of a PMOS diode chain
from vdd, pulled down only by the NMOS copy of the master's current. As the supply ramps from zero, both gate
lines ride up with it: on the schematic at tt vcp reaches 1.07 V and vbp 0.98 V at the end of the 5 us ramp.
With vcp that high the master's cascodes are off, so the only current that pulls vbp down is the 200 nA bench
sink, against the several picofarads of the gate line. Synapse 0 carries under 1 nA until 12 us. Then the plain
copy turns on, pulls vcp down, and the full scale overshoots by 48% at 22 us before it settles with the gate
line's time constant of about 5 us. On the extracted core at tt it carries under 1 nA until 16 us and overshoots
by 61% at 25 us.

Fix: the start-up cell spf_startup sits on both gate lines of the neuron. It pulls vbp and vcp down with a
limited current until a plain copy of the master conducts, then turns itself off. On the schematic, with the
wire loads of synapses 1 to 7, the row reads 26.7, 24.6 and 22.7 us at tt, ss_cold and ff_hot after a 5 us
ramp.
