The DAC bench needed the transient fallback
===========================================

After the minimum-length segment went in series with each output switch, the dac deck's operating point at
ff_hot converged only through ngspice's transient fallback, which the sign-off command reports as a failure. The
node between an off output switch and its segment is held by nothing but the two devices' leakage.

Fix: the DAC fixture sets a 1 TOhm shunt on every node (``.option rshunt=1e12``), as the whole-neuron fixture
does, and holds the dump line at the output's level with a source, as the follower holds it in the neuron. It
adds under 1 pA, and the deck then converges with gmin stepping. The same shunt went into dac_headroom and
mirror_step.
