The readback lost its vectors after the operating point
=======================================================

The first readback runs printed every device but failed to set the select lines for the second operating
point, because ``v(vdd)`` was not in the operating point's plot.

Cause: all the readback vectors were on one ``save`` line of some 100,000 characters, with ``vdd`` first. With
that line ngspice did not keep ``vdd`` in the operating point's plot and said nothing. With one shorter line for
each device it does.

Fix: ``tools/make_readback.py`` writes one ``save`` line for each device and a separate ``save vdd``.
