The follower lost its phase margin at low dump current
======================================================

With the 20 nA standing current that the plan gave it, the follower's loop had too little margin when no
synapse dumps. The sink's transconductance sets the second pole, and at 20 nA that pole sits below the
crossover. The first cut's follower bench read about 45 degrees only with 0.22 uA in the sink.

Fix: eleven 20 nA copies of vbp feed the dump line, so the sink carries at least 0.22 uA, and the follower
bench reads 45.9 to 47.1 degrees at 0.02 uA of synapse current. A MOS nulling resistor in series with the
Miller capacitor gave 48 to 54 degrees, but at ff_hot the resistor's gate current flowed into the sink's gate
and moved the offset by 7 to 19 mV, so it was dropped. An rsil resistor would need tens of thousands of
squares for the 150 to 300 kOhm.

A faster cut (mirror 1 by 1 um over 0.5 by 4 um, pair 1 by 3 um, 100 fF Miller capacitor, 160 nA standing)
read 63 to 82 degrees and recovered in 0.7 us, but its smaller pair and mirror doubled the offset spread
(-4.3 to +3.0 mV over six samples), and the memleak deck read up to +37.8 pA at ff_hot, over the 30 pA limit.
The first cut stays in place.
