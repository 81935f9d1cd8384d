A fourth burst event made the trimmed charge read 13% high
==========================================================

The trim deck brings the first spike of each measured phase early with a burst of weight-15 events on synapse
1. With four events (1.2 pC) instead of three, the trimmed charge read 13.1% at tt, 13.5% at ss_cold and 13.8%
at ff_hot, against 0.35%, 0.25% and 0.35% with three.

Cause: with four events the neuron fired during the burst. The rest of the burst arrived during the hold and
flowed straight into vrst, inside the window from the first spike to the second over which the input current
is averaged, so the current read about 5 nA high.

Fix: three events (0.9 pC), which always end before the first spike, even at the smallest untrimmed threshold
of about 1.09 pC at ff_hot. The deck says why beside the burst.
