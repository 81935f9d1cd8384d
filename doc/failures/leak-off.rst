The leak could not be switched off at ff_hot
============================================

A long-channel NMOS leak unit with its gate pulled to vrst still passed 0.68 nA at ff and 70 C, more than its
on current of 0.5 nA, because at that corner a long lv NMOS needs almost no gate drive to carry 0.5 nA.

Fix: the reference diode and the units are stacks of four minimum-length segments, whose halo implants give the
highest threshold, an off bit pulls its gates to vss, and one series stack of ten minimum-length segments
between the membrane and the units is on only while some leak bit is on. All-off leakage is 0.77 pA at ff_hot
against the 1 pA budget (``integ``).
