spenfire neuron datasheet
=========================

spenfire integrates weighted input events on a membrane capacitor and fires a spike each time the integrated
charge reaches its threshold. Each of the eight synapses holds a 4-bit weight. An event on synapse k, sampled
on a rising clock edge, steers w_k x 20 nA onto the membrane for exactly one 1 MHz period, so it delivers
w_k x 20 fC. The comparator fires when the membrane passes vref (0.4 V), the pulse generator issues a spike of
about @@SPIKE@@ us and holds the membrane at vrst (0.1 V) for about @@HOLD@@ us, and integration then starts again. Charge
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

rst_n must stay low for at least 50 us after vdd and ibias are up. The gate lines of the weight mirror carry
several picofarads and settle slowly, and the no-input current in vrst takes about as long (it is still 35%
high 25 us after a 5 us supply ramp). The startup row measures synapse 0's full-scale current after that ramp
and finds it within 0.3% after @@STARTUP@@ us. The trim deck releases rst_n at 20 us, earlier than this
requirement, so its search runs on a less settled bias than a chip will see, and it measures the charge only
after 74 us.

Performance
-----------

@@PERF@@

Weight devices and gm/ID
------------------------

Each weight current flows through one unit, a source stack of three 0.3 by 10 um PMOS segments under vbp and a
cascode stack of a 10 um and a 5 um segment at 0.15 um under vcp. The segments of a stack share one gate and one
n-well and conduct as one transistor of the stack's total length, so the weight device is the stack. Its gm/ID
is the stack's own sensitivity to its gate, with its source and drain held:

    gm/ID = (dI/dVg) / I

The readback computes it from the id, gm, gds and gmb of the stack's segments at the operating point, ordered
from the source end, and prints each segment's own figure beside it. A segment's own figure is not judged. The
drain-end segment carries the whole current at a fraction of the stack's length, so it reads high. The master
and the leak reference use the same unit, and the on steering switches are judged as single devices.

The worst case is ss_cold at 0 C and 1.08 V with every DAC delivering code 15 into a membrane held at 0.42 V.
There the readback of the extracted core reads:

.. list-table::
   :header-rows: 1

   * - Stack
     - Stack gm/ID (1/V)
     - Segments from the source end (1/V)
     - Drain end above saturation (mV)
   * - DAC source stack
     - @@G_SRC@@
     - @@G_SRC_SEG@@
     - @@M_SRC@@
   * - DAC cascode stack
     - @@G_CAS@@
     - @@G_CAS_SEG@@
     - @@M_CAS@@
   * - on output switch (one device)
     - @@G_SW@@
     -
     -

The master's cascode falls @@M_MASTER@@ mV below its saturation voltage at 70 C and 1.32 V. It sits inside the
master's diode loop, so the copy moves by @@COPY@@% at most, which the readback prints as the master's copy
error. This is accepted (see ``doc/failures/master-cascode.rst``).

Blocks
------

@@BLOCKS@@

Layout
------

spf_core holds the master (10 units), the cascode bias branch, the NMOS bias copies and the DAC of synapse 0
(15 units with their switches and gating). It is drawn by ``layout/spf_core.tcl`` in Magic from the PDK's
device generators: 27 unit columns (10 master units, 15 DAC units, the reference and the leak unit) stand in
mirror-symmetric order about the middle DAC unit, between two dummy columns at each end, under straight gate
lines in one n-well, with substrate ties along every NMOS row, over a strip of the steering switches, the gating
logic, the cascode bias branch and the NMOS copies. The other synapses, the integrator, the comparator and the
pulse generator are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Area
     - @@AREA@@ um2
     - ``signoff/spf_core.toml``, @@RUN@@
   * - DRC and LVS
     - clean, netlists match
     - the same run
   * - DAC INL on the extracted core, worst of 16 samples (tt, ss_cold, ff_hot)
     - @@CORE_INL@@ LSB (limit 0.5)
     - the same run
   * - LU.b, largest distance from an N+ area outside a well to a substrate tie
     - @@LUB@@ um (rule 20, margin @@LUB_M@@ um)
     - ``python3 tools/rule_margins.py build/gds/spf_core.gds``
   * - Space beside a wide line, worst margin over Metal1 to TopMetal2
     - @@WIDE_M@@ um (Metal1, rule 0.22 um beside lines wider than 0.3 um)
     - the same script

.. image:: img/spf_core_layout.png

The layout of spf_core, drawn by ``tools/plot_layout.py`` from the GDS that ``make layout`` writes.

Open items
----------

The Python model of the neuron, the population run, the logic's self-checking bench and reset test, and the
place-and-route of the logic are not built yet, so the pattern count is printed but not compared with a model,
and those rows stand in ``signoff/pending``. Only spf_core is drawn. The analog top holds 1,186 transistors
(each m of a kit device counted), 86 more than the 1,100 budgeted, mostly because the three-segment source
stack adds one device to each of the 132 units of the mirror, the DACs, the reference and the leak.
