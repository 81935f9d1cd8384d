The trim deck stopped at ss_cold with a timestep too small
==========================================================

At ss_cold the nominal trim run stopped at 175.7 us with "timestep too small" on an inner node of a master
unit, and the third mismatch sample stopped at 211.1 us on vref. Both times fall on a spike edge. Setting trtol=1 or switching to trapezoidal integration did not help.

Fix: ``.option abstol=1e-13 vntol=1e-7`` in the whole-neuron fixture and the readback deck. Every current in
the neuron is a few nA, so the default 1 pA absolute current tolerance was loose against it. Both runs then
finish. In the nominal ss_cold run the trimmed charge error reads 1.214% with the new tolerances and 1.215%
with a 20 ns maximum step instead, which also works but costs more time. Relaxing reltol to 1e-3 works too, but
reads 1.625% on the same run.

Later the readback's short transient stopped the same way on vref at ss_cold, 0 C and 1.32 V, with the new
tolerances in place. A 20 ns maximum step, a trtol of 1 and first-order integration each let it finish. The
whole-neuron decks (trim, pattern, idle and readback) now keep both the tighter tolerances and a 20 ns maximum
step.
