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

Once spf_core was extracted the same stop came back in a new form. The pattern deck at tt stopped at 176.0 us
on a select line buffer (xn.s0) with the default solver and the tighter tolerances. With KLU and the tighter
tolerances both held runs of the drift bench at ss stopped at a spike edge (66.97 us at 70 C on a node ngspice
did not name, 98.72 us at 0 C on the code0 bit 3 buffer). We ran the 70 C held run with five settings:

.. list-table::
   :header-rows: 1

   * - Setting
     - Finishes
     - Held charge (pC)
     - CPU (s)
   * - KLU, abstol 1e-13, vntol 1e-7
     - no
     -
     -
   * - default solver, abstol 1e-13, vntol 1e-7
     - yes
     - 1.18586
     - 243
   * - KLU, default tolerances
     - yes
     - 1.18557
     - 220
   * - KLU, abstol 1e-13, vntol 1e-7, chgtol 1e-16
     - yes
     - 1.18720
     - 310
   * - KLU, first-order integration
     - yes
     - 1.19564
     - 406

At 0 C the default solver with the tighter tolerances read 1.18543 pC and KLU with the default tolerances
1.18541 pC. KLU with the default tolerances then stopped the same way early in the search at ss_cold, in the
trim deck's third mismatch sample (40.9 us, on ibias), in the drift's trim run (40.8 us) and in the pattern deck
(42.2 us, on xn.s0). KLU with chgtol finished, but costs 30% more CPU on every whole-neuron run.

Fix: the whole-neuron fixture keeps the default solver with the tighter tolerances, the setting that the
most runs have finished with. The pattern deck that stopped at 176 us searched its code and started its events
at 75 us. It now loads its code and starts its events at 30 us, and that deck finished at tt. A stop of this
kind in any whole-neuron run leaves its row with no value, so it shows in the signoff report and is never
read as a pass. The readback keeps its own tighter tolerances, since it solves two operating points and runs
no transient.
