Start-up pulldown leaks into the master's gate line
===================================================

The first start-up cell pulled vbp and vcp down through two long NMOS devices (0.15 by 10 um) with their
gates on kick and their sources on vss. On a bias-line deck (mirror, eight DACs and the gate lines' wire loads,
from a 5 us supply ramp) synapse 0 settled within 0.3% 11 us after the ramp at tt, but the vbp pulldown, off
with its gate at 0 V, still took 26 pA from vbp at tt. An operating point of single devices with 0.7 V on the
drain read 1.06 nA at ff and 70 C for the 10 um device and 0.21 nA for a 0.3 by 0.13 um one, against a budget
of well under 20 pA (0.01% of the 200 nA master).

Cause: long sg13_lv_nmos devices have no halo, and the kit gives them a threshold of 0.16 V at tt and 0.05 V
at ff and 70 C, so zero gate voltage does not turn them off.

Fix: both pulldowns now share a source node (tail) that a minimum-length NMOS switches to vss while kick is
high. Once kick falls, a PMOS pulls tail to vdd, so each pulldown sees its gate at least 0.5 V below its
source. Its channel current into vbp then reads about 1e-22 A at every corner on the same deck, and tail's
switch leaks from vdd to vss instead.
