The trim deck stopped at ss_cold with a timestep too small
==========================================================

At ss_cold the nominal trim run stopped at 175.7 us with "timestep too small" on an inner node of a master
unit, and the third mismatch sample stopped at 211.1 us on vref. Both times fall on a spike edge. Raising the
truncation tolerance's weight (trtol=1) or switching to trapezoidal integration did not help.

Fix: ``.option abstol=1e-13 vntol=1e-7`` in the whole-neuron fixture and the readback deck. Every current in
the neuron is a few nA, so the default 1 pA absolute current tolerance was loose against it. Both runs then
finish, and the trimmed charge moves by less than 0.01% in a run that already finished. A 20 ns maximum
step also worked, at a higher cost. Relaxing reltol to 1e-3 worked too, but moved the measured charge by 0.6%.
