The trimmed charge read 13% low
===============================

The first trim run at tt gave 1.03 pC per spike against 1.184 pC, although the time from release to the next
spike (29.6 us at 40 nA) matched 1.18 pC.

Cause: the no-input current in vrst was averaged from 1 to 5 us, just after the operating point, while the
membrane's nodes were still settling. It read 25.3 nA there (38 nA in the first microsecond) against 20.0 nA in
run mode, and that 5 nA came straight off the 40 nA input.

Fix: the trim deck holds synapse 0 quiet for a few cycles after ready and takes the no-input mean over that
stretch, in the same state as the measurement. The trimmed charge then read 1.194 pC at tt.
