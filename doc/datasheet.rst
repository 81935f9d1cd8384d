spenfire neuron datasheet
=========================

spenfire integrates weighted input events on a membrane capacitor and fires a spike each time the integrated
charge reaches its threshold. Each of the eight synapses holds a 4-bit weight. An event on synapse k, sampled
on a rising clock edge, steers w_k x 20 nA onto the membrane for exactly one 1 MHz period, so it delivers
w_k x 20 fC. The comparator fires when the membrane passes vref (0.4 V), the pulse generator issues a spike of
about 0.7 us and holds the membrane at vrst (0.1 V) for about 2 us, and integration then starts again. Charge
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
high 25 us after a 5 us supply ramp). The startup bench measures synapse 0's full-scale current after that
ramp, on the extracted core: it comes within 0.3% of its final value 45.3 us after the ramp at tt, 46.6 us at
ss_cold and 41.9 us at ff_hot (run of ``.ci/run`` on commit 8e21114), so the 50 us leaves 3.4 us to spare at
ss_cold. The wait is long because the cascode line rides up with the supply and turns the master's cascodes
off, and the master's gate line is then slewed down by the 200 nA bench current alone; when the master starts,
the full scale overshoots, by 61% at tt, and settles with the gate line's time constant of about 5 us
(``doc/failures/startup-cascode.rst``). Only a 5 us supply ramp has been simulated. The trim deck releases rst_n at 20 us, earlier than this requirement, so
its search runs on a less settled bias than a chip will see, and it measures the charge only after 74 us.

The spike output is high for about 20 us after the supply comes up, while the pulse generator's timing
capacitors charge for the first time (trim deck at tt, in the plot below). The logic is in reset then and
ignores it, and a user of spike should ignore it until ready rises.

Performance
-----------

Figures from the run of ``.ci/run`` on a clean clone of commit 8e21114. Every figure that involves spf_core
comes from its extracted layout, with the other blocks as schematics. The error of the charge per spike is
against the nominal 1.184 pC, and the worst of 6 fixed-seed mismatch samples is given beside the nominal run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Charge per spike after trim, nominal (pC)
     -
     - 1.180
     - 1.187
     - 1.188
   * - Error after trim, nominal and worst sample (%)
     - 3
     - 0.35, 1.56
     - 0.26, 1.82
     - 0.35, 2.34
   * - Error before trim at code 8, worst sample (%)
     - reported
     - 3.77
     - 13.5
     - 8.1
   * - Trim code, nominal
     -
     - 7
     - 4
     - 11
   * - DAC INL, worst of 16 samples, synapse 0 and an spf_dac (LSB)
     - 0.5
     - 0.050
     - 0.053
     - 0.068
   * - DAC INL, worst of 16 samples, synapse 0 on spf_core alone (LSB)
     - 0.5
     - 0.050
     - 0.053
     - 0.060
   * - gm/ID of weight stacks, worst of 0 and 70 C, 1.08 and 1.32 V (1/V)
     - 12
     - 10.43
     - 10.31
     - 10.41
   * - DAC stacks above saturation, worst of the same (mV)
     - 50
     - 69.8
     - 69.2
     - 56.6
   * - Charge drift 0 to 70 C at 1.2 V, code held from 27 C (%)
     - 5
     - 0.14
     - 0.14
     - 0.47
   * - Static supply current (uA)
     - 8
     - 4.22
     -
     -
   * - Synapse 0 full scale within 0.3% after the supply ramp (us)
     - 50
     - 45.3
     - 46.6
     - 41.9
   * - Comparator input noise, estimate from .noise, schematic (uV rms)
     - 300
     - 234
     - 203
     - 267
   * - Spikes on the 100-event pattern at a loaded code 8
     -
     - 11
     - 11
     - 11

With 30 fixed-seed samples at tt (``make trim-mc30`` on commit 638b3ae, outside CI, extracted core) every
trimmed charge is within 3%: the worst reads 2.97% low, and the 30 charges spread by 1.08% (one standard
deviation) around 1.1803 pC. The limit is thus about 2.5 standard deviations from the mean, so a large
population would hold a few neurons outside it.

The drift bench runs each corner's process at 1.2 V and 0, 27 and 70 C. Its charges at tt are 1.1783, 1.1799
and 1.1796 pC. The DAC INL row reads synapse 0's DAC in the extracted core and one spf_dac schematic, as
synapses 1 to 7 have it, on the same gate lines.

.. image:: img/membrane_tt.png

The membrane at tt during the search and then with synapse 0 held at code 2, from the ``trim`` deck of the same
run. The three events on synapse 1 that bring each first spike early show as steps. The spike and ready traces
are scaled.

.. image:: img/dac_tt.png

The synapse 0 DAC at tt on the extracted core, mismatch sample 1 of the ``dac`` deck in the same run. Both plots
are drawn by ``tools/plot_datasheet.py`` from the data that the benches write.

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
There the readback of the extracted core (run of ``.ci/run`` on commit 5de7d6d) reads:

.. list-table::
   :header-rows: 1

   * - Stack
     - Stack gm/ID (1/V)
     - Segments from the source end (1/V)
     - Drain end above saturation (mV)
   * - DAC source stack
     - 9.99
     - 6.35, 8.21, 15.32
     - 69.2
   * - DAC cascode stack
     - 10.30
     - 7.39, 15.97
     - 166.6
   * - on output switch (one device)
     - 4.96
     -
     -

The largest stack figure of the whole run is 10.43 per volt (tt, 0 C, 1.08 V). The master's cascode falls 150 mV
below its saturation voltage at ff_hot, 70 C and 1.32 V. It sits inside the master's diode loop, so the copy
moves by 0.059% at most there, which the readback prints as the master's copy error. This is accepted (see
``doc/failures/master-cascode.rst``).

Blocks
------

Each figure below is printed by the block's own bench on the schematic without mismatch, from
``signoff sim signoff/spenfire.toml BENCH --corner tt,ss_cold,ff_hot`` on commit 5de7d6d (bench name in the first
column). These benches judge no row, so CI does not run them. ``dac_headroom`` probes its devices by their
schematic paths and runs with ``--schematic``. The four corner crossings are in ``doc/crossings.rst``.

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
     - printed only
   * - unit_montecarlo
     - unit current and its sigma, fixed seeds (nA, %)
     - 19.91, 1.24
     - 19.98, 1.33
     - 19.80, 1.12
     - about 1.06%
   * - stack_known_answer
     - two 10 um segments against one 20 um device at 0 C, and without gmb (%)
     - 0.30, 2.78
     - 0.33, 2.79
     - 0.26, 2.81
     - 2
   * - mirror_step
     - full scale (nA), overshoot up and down (%)
     - 298.8, 0.000, 0.007
     - 299.6, 0.003, 0.003
     - 296.9, 0.000, 0.002
     - no ringing
   * - mirror_step
     - settling to 1% after a step of the bench current, up and down (us)
     - 21.5, 22.1
     - 20.3, 20.9
     - 21.9, 22.6
     -
   * - dac_headroom
     - source stack and cascode above saturation, code 15 into 0.42 V (mV)
     - 97.7, 232.9
     - 69.8, 164.8
     - 135.1, 270.4
     - 50
   * - dac_headroom
     - drop across the MSB output switch (mV)
     - 3.3
     - 6.6
     - 2.7
     - 30
   * - cmp_delay
     - delay on a 10 mV/us ramp after 20 us at rest (ns)
     - 64.8
     - 68.1
     - 63.4
     - 80
   * - cmp_delay
     - hysteresis on the ramps (mV)
     - 4.35
     - 4.09
     - 8.70
     - 2 to 10
   * - cmp_delay
     - supply current at rest, and its bias copy (uA, nA)
     - 1.44, 99.9
     - 1.41, 100.1
     - 1.51, 99.8
     - 2.0, 100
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
     - 0.85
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
     - spike width, membrane hold and bias copy (us, us, nA)
     - 0.71, 2.04, 20.0
     - 0.71, 2.09, 20.0
     - 0.72, 2.00, 20.0
     - 0.2 to 1, 1.2 to 3

The unit sigma reads 1.12 to 1.33% against the 1.06% that the plan expected. The trimmed charge holds within
its limit with it (worst sample 2.34%). The master's diode loop settles without ringing, in about
21 us to 1%. The comparator and the pulse generator take their bias through cascoded NMOS copies, which deliver
within 0.2% of the 100 nA and 20 nA they are meant to.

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
     - 18,029 um2
     - ``signoff/spf_core.toml``, run of ``.ci/run`` on commit 5de7d6d
   * - DRC and LVS
     - clean, netlists match
     - the same run
   * - DAC INL on the extracted core, worst of 16 samples (tt, ss_cold, ff_hot)
     - 0.050, 0.053, 0.060 LSB (limit 0.5)
     - the same run
   * - LU.b, largest distance from an N+ area outside a well to a substrate tie
     - 0.975 um (rule 20, margin 19.025 um)
     - ``python3 tools/rule_margins.py build/gds/spf_core.gds``
   * - Space beside a wide line, worst margin over Metal1 to TopMetal2
     - 0.460 um (Metal1, 0.680 um against 0.22 um beside lines wider than 0.3 um)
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

Synapse 0's start-up takes 46.6 us at ss_cold against the limit of 50 us, because the master waits for the
bench current to slew its gate line. A start-up device on the cascode line, which would shorten that wait, is
not built.
