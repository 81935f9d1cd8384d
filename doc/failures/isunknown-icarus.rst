The logic bench saw unknown outputs that were all known
=======================================================

The first run of the logic testbench flagged an unknown output at every falling clock edge of the run, about
2,800 times, while the printed values of sel, code0, trim, leak_en, clr and ready held no x or z.

Cause: ``$isunknown`` misreads in Icarus 13. Called on a concatenation of nets from an ``always @(negedge clk)``
block it returns true for known values, while the same call in an ``initial`` block reads correctly. A four-line
module with one wire and one variable shows it.

Fix: both benches test for unknown bits with a reduction, ``(^{sel, code0, trim, leak_en, clr, ready}) ===
1'bx``, which is x whenever any bit is x or z.
