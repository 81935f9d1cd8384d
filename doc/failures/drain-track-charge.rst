Drain tracks moved charge at every event
========================================

With its own diode load, synapse 0's dump node sat near 0.25 V, so each drain node of the DAC swung between
the dump level and the membrane at every event. The drain tracks of bits 3 to 0 run side by side on a 0.7 um
pitch in the extracted core, and the charge that moved them (7.9, 39.7, 65 and 64 fF at codes 1, 2, 4 and 8)
gave a per-event charge INL of 0.44 LSB that the DC INL rows cannot see.

Fix: the dump line is a port held at the membrane's voltage by the follower, so an off bit's drain stays where
an on bit's drain is. ``make event-charge`` delivers one 1 us event at every code into a membrane held at 0.1 V
and at 0.35 V, with the dump line held at the same level, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB at 0.1 V, 0.35 V (fC)
     - INL at 0.1 V, 0.35 V (LSB)
   * - tt
     - 20.03, 20.03
     - 0.009, 0.005
   * - ss_cold
     - 20.02, 20.03
     - 0.009, 0.011
   * - ff_hot
     - 20.11, 20.05
     - 0.018, 0.008
