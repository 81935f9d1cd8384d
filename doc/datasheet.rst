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

Figures from ``signoff run`` on the schematic (run of ``.ci/run`` on commit 6df2394). The error of the
charge per spike is against the nominal 1.184 pC. The worst of 6 fixed-seed mismatch samples is given beside
the nominal run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Charge per spike after trim (pC)
     -
     - 1.194
     - 1.170
     - 1.198
   * - Error after trim, nominal and worst sample (%)
     - 3
     - 0.87, 1.88
     - 1.20, 1.85
     - 1.15, 1.57
   * - Error before trim, code 8, worst sample (%)
     - reported
     - 2.85
     - 13.1
     - 8.6
   * - DAC INL, worst of 16 samples (LSB)
     - 0.5
     - 0.150
     - 0.159
     - 0.161
   * - gm/ID of weight devices, worst of 0 and 70 C, 1.08 and 1.32 V (1/V)
     - 12
     - 12.38
     - 12.22
     - 12.40
   * - DAC devices above saturation, worst of the same (mV)
     - 50
     - 88
     - 97
     - 73
   * - Charge drift 0 to 70 C at 1.2 V (%)
     - 5
     - 0.12
     - no value
     - 0.45
   * - Static supply current (uA)
     - 8
     - 4.52
     -
     -
   * - Start-up settling of synapse 0 to 0.3% (us)
     - 50
     - 14.1
     - 14.2
     - 13.2
   * - Comparator input noise, estimate from .noise (uV rms)
     - 300
     - 233
     - 203
     - 265
   * - Spikes on the 100-event pattern
     -
     - 11
     - 11
     - 11

.. image:: img/membrane_tt.png

The membrane at tt during the search (codes 8, 12, 10 and 9 tried, 8 kept) and then with synapse 0 held at
code 2, from the ``trim`` deck in the same run. The spike and ready traces are scaled. Both plots are drawn
by ``tools/plot_datasheet.py`` from the data that the benches write.

.. image:: img/dac_tt.png

The synapse 0 DAC at tt, mismatch sample 1 of the ``dac`` deck in the same run.

Blocks
------

Each figure below is from the schematic, printed by the block's own bench with
``signoff sim signoff/spenfire.toml BENCH --corner CORNER`` (bench name in the first column), without
mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - unit
     - gm/ID of one 0.15 by 10 um PMOS at 20 nA, 0 C (1/V)
     - 12.41
     - 12.25
     - 12.43
     - 11.5
   * - dac_headroom
     - drain-end segment above saturation, code 15 into 0.42 V (mV)
     - 127
     - 98
     - 165
     - 50
   * - dac_headroom
     - cascode above saturation, same state (mV)
     - 250
     - 181
     - 290
     - 50
   * - dac_headroom
     - drop across the MSB output switch (mV)
     - 3.3
     - 6.6
     - 2.7
     - 30
   * - cmp_delay
     - delay on a 10 mV/us ramp after 20 us at rest (ns)
     - 64.5
     - 67.9
     - 62.7
     - 80
   * - cmp_delay
     - hysteresis on the ramps (mV)
     - 4.3
     - 4.1
     - 8.6
     - 2 to 10
   * - cmp_delay
     - supply current at rest, reference included (uA)
     - 1.45
     - 1.42
     - 1.53
     - 2.0
   * - integ
     - capacitance at code 0 and 15 (pF)
     - 3.20, 4.80
     - 3.51, 5.27
     - 2.90, 4.34
     - 3.2 to 4.8 nominal
   * - integ
     - reset switch (kOhm)
     - 0.82
     - 1.63
     - 0.55
     - 2
   * - integ
     - hold drop with 2.4 uA into the membrane (mV)
     - 0.94
     - 1.29
     - 0.86
     -
   * - integ
     - leak a unit at 0 C and 70 C (nA)
     - 0.52, 0.53
     - 0.50, 0.51
     - 0.53, 0.55
     - 0.5
   * - integ
     - leak with every bit off (pA)
     - 0.015
     - 0.001
     - 0.77
     - 1
   * - pulse
     - spike width (us)
     - 0.62
     - 0.66
     - 0.59
     - 0.2 to 1
   * - pulse
     - membrane hold (us)
     - 1.75
     - 1.93
     - 1.59
     - 1.2 to 3

The unit current is a copy of a master of 10 units, each a two-segment source stack of 0.15 by 10 um under a
cascode of the same size. The cascode gate comes from a three-segment diode chain at 80 nA, fed from a plain
copy of the master, so the bias has no state in which the master carries nothing. The DAC of each synapse holds
1, 2, 4 and 8 such units, each bit steered by a pair of NMOS switches to the membrane or to a diode-loaded dump
node, so the units never switch off. The comparator's offset with mismatch is about 3.8 mV sigma at tt (12
samples of its block bench). It is calibrated out by the trim, since the trim and the measurement see the same
threshold.

Open items
----------

The gm/ID of the 20 nA devices reads up to 12.40 per volt at 0 C against the specification's 12 (see
``doc/failures/unit-gmid.rst``). The master's cascode leaves saturation at ff and 70 C, which moves the copy by
0.2% (``doc/failures/master-cascode.rst``). The comparator and pulse generator take their bias through plain
NMOS copies, which give them more current than their block benches assume. The model, the logic bench, the
flow run of the logic and the layout of spf_core are not built yet, so the pattern count is printed but not
compared, and every figure here is from the schematic.
