spenfire neuron datasheet
=========================

spenfire integrates weighted input events on a membrane capacitor and fires a spike each time the integrated
charge reaches its threshold. Each of the eight synapses holds a 4-bit weight. An event on synapse k, sampled
on a rising clock edge, steers w_k x 20 nA onto the membrane for exactly one 1 MHz period, so it delivers
w_k x 20 fC. The comparator fires when the membrane passes vref (0.4 V), the pulse generator issues a spike of
about 0.6 us and holds the membrane at vrst (0.1 V) for about 1.7 us, and integration then starts again. Charge
that arrives during the hold is lost. A programmable leak drains the membrane toward vrst.

The charge that fires one spike is set by the membrane capacitance, which a 4-bit trim adjusts in steps of
2.67% of 4.0 pF. After reset the logic finds the trim code itself by delivering a reference charge of
4 cycles at full weight through synapse 0 and keeping each trim bit for which the neuron still fires. The
nominal charge per spike is 1.184 pC, or about 59 events at weight 1.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -
   * - ibias
     - in
     - 200 nA sunk
     - sets every current in the neuron
   * - vref
     - in
     - 0.40 V
     - firing threshold
   * - vrst
     - in
     - 0.10 V
     - reset and rest level, sinks the reset charge, the leak and 20 nA of leak reference current
   * - clk
     - in
     - 1 MHz CMOS
     - events and trim
   * - rst_n
     - in
     - CMOS
     - logic reset, held low at least 50 us after vdd and ibias are up; its release starts the trim
   * - ev[7:0]
     - in
     - CMOS
     - events, sampled on the rising clock edge
   * - w0[3:0] to w7[3:0]
     - in
     - static CMOS
     - weights
   * - leak[2:0]
     - in
     - static CMOS
     - leak, 0.5 nA a step, held off by the logic until ready
   * - trim_in[3:0], trim_load
     - in
     - CMOS
     - a stored trim code, loaded instead of searching when trim_load is high at reset release
   * - spike
     - out
     - CMOS
     - one pulse a spike
   * - trim[3:0], ready
     - out
     - CMOS
     - trim result and trim finished
   * - mem
     - out
     - analog
     - membrane, for test only; any load on it adds to the trimmed capacitance

The analog top (``spf_neuron``) carries the analog pins and the logic side of the switches (sel, code0,
trim, leak_en and clr) and drives every switch line through its own CMOS buffers. The logic (``spf_ctrl``)
sits between those lines and the event, weight, leak and trim pins.

Start-up and trim
-----------------

After rst_n rises the logic runs four trials, MSB first. A trial sets the bit under test, holds the membrane
at vrst for 4 cycles, delivers synapse 0 at code 15 for 4 cycles (1.2 pC) and decides the bit 4 cycles after
delivery, so a trial takes 12 cycles. The spike flag is cleared as delivery starts. The membrane is held for 4
more cycles after the last decision, and ready rises 52 cycles after the first clock edge that follows the
release of rst_n. Events and the leak are held off until then. With trim_load high at that edge the logic takes
trim_in, holds the membrane for 4 cycles and raises ready.

The 4-cycle hold before each delivery is longer than the longest refractory time (3 us), so a spike that
comes late in one trial cannot hold the membrane into the next delivery.

Performance
-----------

PERFORMANCE_TABLE

Blocks
------

BLOCK_TABLE

Open items
----------

OPEN_ITEMS
