The 20 nA unit cannot reach gm/ID 12 within the model's length
================================================================

The one-device sweep (``unit`` block bench) of sg13_lv_pmos at 20 nA reads 12.4 per volt at 0 C for the
narrowest device the kit allows, 0.15 um by 10 um, at tt, ss and ff alike. A width near 0.2 um, which the plan
assumed, reads 13.7. A stack of segments does not help, because the drain-end segment in saturation carries the
whole unit current at its own width and length, and the readback of the whole neuron confirms 12.38 at tt,
0 C and 1.08 V.

Cause: read through the usual relation between gm/ID and inversion coefficient, 12.4 per volt at 0 C puts a
0.15 by 10 um PMOS at an inversion coefficient near 4.3 with 20 nA, below the 5.2 that gm/ID 11.5 needs. Meeting the row takes a length near 12 um at the
narrowest width, or a larger unit current.

Fix: the weight device is the whole stack, whose segments share one gate and one n-well and conduct as one
transistor of the total length. Its gm/ID is dI/dVg of the stack with its outer terminals held, which the
readback computes from its segments. The source stack is now three 0.3 by 10 um segments and the cascode a
stack of 10 and 5 um at 0.15 um. On the extracted core at ss_cold, 0 C and 1.08 V the stacks read 9.99 and
10.30 per volt, while their drain-end segments alone read 15.32 and 15.97 (run of ``.ci/run`` on commit 5de7d6d).
