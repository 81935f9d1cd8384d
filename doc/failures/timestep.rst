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

Once spf_core was extracted the same stop came back on select and spike edges. With the default solver and
both tighter tolerances, the pattern deck at tt stopped at 176.0 us on the select line buffer xn.s0, and in a
full run three of the six ss_cold mismatch samples of the trim deck stopped: sample 2 at 141.004 us on xn.s0 (the
clock edge at which synapses 0 and 1 both start), sample 3 at 188.6 us on the code0 bit 3 buffer and sample 5
at 85.06 us on ibias. With KLU the drift's held runs at ss stopped at spike edges instead.

Cause: not found in full. Each stop is reproducible for a given sample and falls where a buffer or the pulse
generator switches. The extraction adds small coupling capacitances to the gating nodes of spf_core, some of which
float behind two off transistors, and the default charge tolerance of 10 fC is far above the charge that such a
node holds. We read the stops as the step control missing the error on those nodes until Newton fails.

We ran the second ss_cold sample with several settings (CPU seconds with eight to ten runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - Setting
     - Finishes
     - Trimmed charge error (%)
     - CPU (s)
   * - abstol 1e-13, vntol 1e-7 (as before)
     - no, 141.004 us
     -
     -
   * - the same with itl4 = 100
     - no, 141.004 us
     -
     -
   * - the same with 10 ns bridge edges
     - no, 141.008 us
     -
     -
   * - the same with buffers of 0.5 um length
     - no, 186.6 us
     -
     -
   * - the same with chgtol 1e-16
     - yes
     - 0.545
     - 734
   * - the same with chgtol 1e-15
     - yes
     - 0.504
     - 579
   * - default abstol, vntol 1e-7
     - yes
     - 0.460
     - 473
   * - default abstol, vntol 1e-7, chgtol 1e-15
     - yes
     - 0.499
     - 550

The setting without chgtol then stopped the first tt sample at 52.8 us on ibias and the pattern deck at ss_cold
at 138.07 us. With chgtol 1e-15 and the default abstol, the first tt sample, the second and the fifth ss_cold
samples all finished (1.289%, 0.499% and 0.829%). KLU stopped at ss edges with either current tolerance.

Fix: the whole-neuron fixture sets vntol 1e-7 and chgtol 1e-15 and leaves abstol at its default of 1 pA, four
orders of magnitude below the smallest current that the benches measure (40 nA of synapse 0 at code 2). The
charge tolerance costs about 17% more CPU on every whole-neuron run. A stop of this kind in any run leaves its
row with no value, so it shows in the signoff report and is never read as a pass. The readback keeps its own
tighter tolerances, since it solves two operating points and runs no transient.

The stop came back once more when the fixture's clock was given slow edges and the decks a 100 ns maximum
step (``.ci/run`` on commit ade64ad): the second tt mismatch sample of the trim deck stopped at 40.55 us on
vref, at a spike edge during the search, and every other whole-neuron run of that CI finished. Rerun alone, the
same sample stopped at the same time, and finished with a maximum step of 20, 50 or 70 ns, with chgtol 1e-16, or
with the old 2 ns clock edges. The decks now take 50 ns, the fastest of the settings that finished it.

With the follower (its first cut), the start-up cell and the segmented output switches in place, the first tt
mismatch sample of the trim deck stopped at 114.003 us on the select line buffer xn.s0, at the clock edge where synapse 0
starts the charge phase. Rerun by hand from its run folder it stopped at the same instant. With trtol 1 it
stopped there too. With chgtol 1e-16 it finished (1.699%), and so it did with a 20 ns maximum step (1.728%),
in 1121 s and 1069 s of wall time with twelve runs sharing the eight cores, where the stopped run had taken
487 s to reach 114 us of its 225 us. The trim deck first took the 20 ns step, and in the next clean-clone CI
run the fourth ss_cold sample stopped at 120.80 us on the code0 bit 3 buffer xn.k3, at the first spike of the
charge phase. Rerun by hand with chgtol 1e-16 and the 50 ns step, it finished (0.845%). Runs with chgtol 1e-16
and a 20 ns step, with a 10 ns step, and with reltol 5e-5 were stopped unfinished, so they show nothing. The trim deck now sets chgtol 1e-16 and keeps the 50 ns step, the setting that finished both stopped
samples. The other whole-neuron decks keep the fixture's settings.

In the same CI run the model block runs' loop deck (integrator, comparator and pulse generator fed by a bench
current) stopped at ff_hot at 33.7 us, on its 40 nA crossing, in the model, pattern and population benches
alike. It had neither the fixture's 1 TOhm shunt nor its tolerances. The shunt alone did not help, and the
shunt with vntol 1e-7 and chgtol 1e-15 let it finish, so the loop deck now takes both.
