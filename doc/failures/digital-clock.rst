A digital clock source put the logic's time out of order
========================================================

To cut the CPU time of the whole-neuron decks, the fixture's clock was made a digital source (an XSPICE d_osc
with a fixed control input, 1 MHz, rising 2 ns after each whole microsecond) in place of the analog pulse that
reaches the logic through a bridge. The analog clock pin drives nothing but that bridge, and the breakpoints of
its 2 ns edges hold the whole neuron to short steps twice a microsecond.

The nominal trim deck at tt on the extracted core (the deck of ``signoff sim signoff/spenfire.toml trim
--corner tt --samples 0`` on commit ed70ac9, rerun by hand with four runs sharing the machine) took 349 s
against 548 s with the analog clock, and read 1.17987 and 1.21088 pC against 1.17990 and 1.21092 pC. But its log
held one line ``Error: time reversal (...) in Icarus Shim VPI!``, and ``signoff sim ... trim --corner
ss_cold`` with the digital clock failed all seven runs (the nominal and six samples) on two to eight such lines
each, although every run finished and printed its figures.

Cause: the digital clock's events are processed at the analog time point that lands on them. When the analog
solver then rejects that step and retries a shorter one, the logic has already advanced to the clock edge, and
Icarus cannot go back. The bridge from an analog clock issues its edges only from accepted time points, so the
old fixture never showed the message.

Fix: the fixture keeps an analog clock through its bridge and makes its edges cheap instead. Each rising edge
now crosses vdd/2 at a corner of a piecewise-linear waveform, with ramps of 40 and 200 ns on either side and a
fall of 760 ns, so ngspice lands on the crossing and has no pair of breakpoints 2 ns apart to cut its step for.
With that clock and a maximum step of 100 ns in place of 20 ns, the same tt run took 386 s and read 1.17985
and 1.21092 pC. ``signoff sim signoff/spenfire.toml trim --corner ss_cold`` (seven runs) and ``signoff sim
signoff/spenfire.toml pattern --corner ss_cold`` then finished with no such line; the trim runs read the same
worst and nominal errors as the CI run on commit 5de7d6d (1.82% and 0.26%). The 100 ns step later stopped one
tt sample (``doc/failures/timestep.rst``), and the decks take 50 ns.
