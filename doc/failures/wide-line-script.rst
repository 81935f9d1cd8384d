The wide-line script flagged a space the rule does not cover
============================================================

``tools/rule_margins.py`` first reported a Metal1 margin of -0.035 um on spf_core: 0.185 um between the gate bar
of a device and its own guard ring, in twelve places along the bias strip.

Cause: the script took a whole polygon edge as wide whenever its midpoint lay on a wide part. The guard ring is
0.16 um wide, but where a 0.6 um tie strap to a supply rail joins it the merged metal is wide for 0.6 um. The
script then measured the 0.185 um space along the full 11 um of the ring, although the wide part faces the gate
bar for only 0.6 um, below the 1 um run of the rule.

Fix: only the outline of the wide part itself is compared with its neighbours, and the run is measured along
that part. A test of a narrow ring joined by a wide strap checks both sides. The margin is now 0.460 um. The
kit's own DRC of the same layout was clean both times.
