The follower lost its phase margin at low dump current
======================================================

With the 20 nA standing current that the plan gave it, the follower's loop had too little margin when no
synapse dumps. The sink's transconductance sets the second pole, and at 20 nA that pole sits below the
crossover. The first cut's follower bench read about 45 degrees only with 0.22 uA in the sink.

The first cut fed the dump line with eleven 20 nA copies, so the sink carried at least 0.22 uA, and read 45.9
to 47.1 degrees at 0.02 uA of synapse current, with 36 degrees once 100 fF more sat on the dump line. It came
back to within 2 mV of the membrane 1.23 to 1.30 us after a reset. A MOS nulling resistor in series with the
Miller capacitor gave 48 to 54 degrees, but at ff_hot the resistor's gate current flowed into the sink's gate
and moved the offset by 7 to 19 mV. An rsil resistor would need tens of thousands of squares for the 150 to
300 kOhm.

A faster second cut (mirror 1 by 1 um over 0.5 by 4 um, pair 1 by 3 um, 100 fF Miller capacitor, 160 nA
standing) read 63 to 82 degrees and recovered in 0.7 us, but its smaller pair and mirror doubled the offset
spread (-4.3 to +3.0 mV over six samples), and the memleak deck read up to +37.8 pA at ff_hot, over the 30 pA
limit.

Fix: the pair's load is a mirror of six diode stacks against one copy, beside nine long NMOS sinks set from a
replica, which carry most of the output side's current and no signal. The mirror's mismatch and its slow pole
then count for a sixth. With a 2 by 6 um pair, a 1 by 0.5 um sink, a 65 fF Miller capacitor and ten 20 nA
copies standing, the follower bench reads 65 to 67 degrees (58 to 61 with 100 fF more on the dump line), a
recovery of 0.90 to 0.93 us, an offset spread of 1.27 mV (one sigma at ff_hot, against 1.84 mV for the first
cut) and 0.29 uA of its own, and the memleak deck -7.8 to +8.6 pA over six samples at every corner.
