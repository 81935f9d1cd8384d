spenfire neuron datasheet
=========================

spenfire integrates weighted input events on a membrane capacitor and fires a spike each time the integrated
charge reaches its threshold. Each of the eight synapses holds a 4-bit weight. An event on synapse k, sampled
on a rising clock edge, steers w_k x 20 nA onto the membrane for exactly one 1 MHz period, so it delivers
w_k x 20 fC. The comparator fires when the membrane passes vref (0.4 V), the neuron issues a spike of about
0.5 us (the spike width of the model's parameter table) and holds the membrane at vrst (0.1 V) for about 2 us,
and integration then starts again. Charge that arrives during the hold is lost. A programmable leak drains the
membrane toward vrst.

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
     - reset and rest level, sinks the reset charge, the leak and 20 nA of leak reference current; the off
       trim plates' switches return to it
   * - clk
     - in
     - 1 MHz CMOS
     - events and trim
   * - rst_n
     - in
     - CMOS
     - logic reset, held low at least 50 us after vdd and ibias ramp up on a discharged neuron, and longer
       after a brief supply drop (Start-up and trim); its release starts the trim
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

After rst_n rises the logic first waits until spike has been low for 4 cycles in a row, read through two
synchronising flops that reset high, so the search never starts while the pulse generator's power-up hold
still clamps the membrane. With spike low from the release this takes 6 cycles. The logic then runs four
trials, MSB first. A trial sets the bit under test, holds the membrane at vrst for 4 cycles, delivers synapse 0
at code 15 for 4 cycles (1.2 pC) and decides the bit 4 cycles after delivery, so a trial takes 12 cycles. The
spike flag is cleared as delivery starts. The membrane is held for 4 more cycles after the last decision, and
ready rises 58 cycles after the first clock edge that follows the release of rst_n. Events and the leak are
held off until then. trim_in and trim_load are read at that first edge. With trim_load high the logic takes
trim_in, waits for the same quiet spike, holds the membrane for 4 cycles and raises ready 10 cycles after the
edge.

The 4-cycle hold before each delivery is longer than the longest refractory time (3 us), so a spike that
comes late in one trial cannot hold the membrane into the next delivery.

rst_n must stay low for at least 50 us after vdd and ibias are up. Both gate lines of the weight mirror (vbp
and vcp, about 8 pF together) ride up with the supply, and with vcp high the master's cascodes are off, so
without help only the 200 nA bench sink would pull vbp down (``doc/failures/startup-cascode.rst``). The
start-up cell spf_startup pulls both lines down with a limited current until a plain copy of the master
conducts, and then turns itself off. Its copy charges a 37 fF node (sense) that starts at vss with the supply,
and an inverter on sense drives two long NMOS pulldowns. Once sense is high the copy holds it at vdd with no
standing current, and the pulldowns' common source is pulled to vdd so they cannot leak into vbp
(``doc/failures/startup-leak.rst``). Nothing in normal operation can pull sense low again.

The startup bench measures synapse 0's full-scale current (the sum of its four dump switches' currents, with
rst_n low) after the supply ramp. On the extracted core it comes within 0.3% of its final value 25.8 us
after a 5 us ramp at tt, 19.9 us at ss_cold and 19.7 us at ff_hot (Performance table), against the limit of
50 us, so the 50 us wait leaves at least 24.2 us to spare. With a 10 us ramp the schematic read 20.8, 22.8
and 26.6 us. The benches release rst_n at 50.25 us.

The 50 us wait holds after a supply ramp on a discharged neuron, which is what the startup bench runs. After a
brief supply drop the start-up cell does not act again: sense has not discharged, so only the 200 nA bench
current pulls the gate lines down and the bias settles more slowly. 50 us is then not enough at the slow
corner (a failing case), and rst_n must be held low longer.

The spike output is high for about 20 us after the supply comes up, while the pulse generator's timing
capacitors charge for the first time (trim deck at tt, in the plot below). The logic is in reset then and
ignores it, and a user of spike should ignore it until ready rises. The logic's own wait for a quiet spike
covers this hold only, not the bias, which the 50 us wait covers.

Membrane at rest
----------------

Every DAC steers each unit either onto the membrane or onto the dump line, which the eight DACs share. An idle
neuron with full weights sends up to 2.4 uA down the dump line, and the 32 off output switches then sit between
the dump line and the membrane. If the two differ, those switches leak into the membrane: with the first DACs'
own dump diodes near 0.17 V, 2.49 nA flowed into a membrane at vrst at ff_hot, enough to lift the membrane
near the dump level in a millisecond. The follower (spf_follower) now holds the dump line at the membrane's
voltage. A PMOS-input pair drives an NMOS sink on the dump line, with a 65 fF Miller capacitor from the line to
the sink's gate, and ten 20 nA copies keep 0.2 uA in the sink when no synapse dumps, which the phase margin
needs at low dump current. The pair's load is a small mirror (six diode stacks against one copy) beside nine
long NMOS sinks set from a replica. Those sinks carry no signal, so they can be long and well matched, and the
mirror's mismatch and its slow pole count for only a sixth. Each output switch also has a minimum-length segment
in series, whose halo cuts its off leakage about tenfold.

The pair's output side is 9% wider, so the dump line sits 3.7 mV below the membrane at ff_hot and 6.5 mV at tt.
At ff_hot the comparator's input and the follower's own pair push about 20 pA of gate current into the
membrane, and the off switches take it back out at that offset. At the cooler corners the off switches leak
far less, so the larger offset there moves only a few picoamperes. The memleak deck holds the membrane at vrst with every DAC idle at
full weight and the leak off, and reads the current into it, with six fixed-seed mismatch samples of the whole
neuron (the memleak_rest row in the CI run of commit 6960942, extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Current into a membrane at vrst, range of 6 samples (pA)
     - 30 either sign
     - 7.0 to 8.0
     - 2.5 to 2.9
     - -7.8 to 8.6
   * - Largest current while the held membrane is swept up to vref less 20 mV, worst sample (pA)
     - printed
     - 8.0
     - 2.9
     - -65.5

Above vrst at ff_hot the reset switch dominates. It leaks about 62 pA out of a membrane at 0.38 V, which a
slow ramp reads as extra capacitance (see Open items). Left free for 1 ms after a reset at ff_hot with the
leak off and trim code 11, the whole neuron's membrane drifts up by 0.49 mV, and the next spike then takes
0.27% less charge than a spike in steady firing at 40 nA (``make rest`` on commit 42291d5, extracted core).
Before the follower the same rest cost about 22%.

The off trim plates hold their charge too. Each trim switch is a stack of four minimum-length segments whose
source is at vrst rather than vss, so an off switch sees a negative gate drive and the body effect. At ff_hot
the capacitance of a code differs by at most 1.18% between a 10 us and a 1 ms ramp (code 0, all four plates
off), against 10.6% at code 11 before.

Performance
-----------

Figures from the run of ``.ci/run`` on a clean clone of commit 0ca7c15, with the row that judges each in
parentheses. Figures on transistors take spf_core as its extracted layout and the other blocks as schematics,
and the trim, readback, drift, idle, startup, pattern and model benches simulate the whole neuron with its
logic. Every charge per spike is measured with synapse 0 alone driven at code 2 (40 nA), the other synapses
idle. The error of the charge per spike is against the nominal 1.184 pC, and the worst of 6 fixed-seed
mismatch samples is given beside the nominal run. The logic's own rows are under Control logic below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Charge per spike after trim, synapse 0 alone at 40 nA, nominal (function_typical, function_corners)
     - 3%
     - 0.28%
     - 0.05%
     - 0.71%
   * - Charge per spike after trim, synapse 0 alone at 40 nA, worst of 6 samples (qspike_trimmed)
     - 3%
     - 1.54%
     - 1.64%
     - 1.42%
   * - Charge per spike before trim, code 8, synapse 0 alone at 40 nA, worst of 6 samples (qspike_untrimmed)
     - reported
     - 5.29%
     - 13.65%
     - 8.88%
   * - Trim code found, nominal
     - 
     - 7
     - 4
     - 11
   * - DAC INL, worst of 16 samples, synapse 0 and an spf_dac (dac_inl)
     - 0.5 LSB
     - 0.056
     - 0.059
     - 0.067
   * - DAC INL, worst of 16 samples, synapse 0 on spf_core alone (core_dac_inl)
     - 0.5 LSB
     - 0.056
     - 0.059
     - 0.067
   * - gm/ID of weight stacks and on switches, worst of 0 and 70 C, 1.08 and 1.32 V (weight_gmid)
     - 12 /V
     - 10.44
     - 10.31
     - 10.42
   * - DAC stacks above saturation, worst of the same (readback)
     - 50 mV
     - 67.0
     - 69.2
     - 55.2
   * - Charge drift 0 to 70 C at 1.2 V (qspike_drift)
     - 5%
     - 0.92%
     - 0.10%
     - 0.80%
   * - Static supply current (idle_current)
     - 8 uA
     - 4.50 uA
     - 
     - 
   * - Start-up settling of synapse 0 within 0.3% (startup)
     - 50 us
     - 25.8 us
     - 19.9 us
     - 19.7 us
   * - Current into a membrane at vrst, 6 samples (memleak_rest, project row)
     - 30 pA either sign
     - 7.0 to 8.0 pA
     - 2.5 to 2.9 pA
     - -7.8 to 8.6 pA
   * - Follower phase margin, schematic (follower_phase_margin_schematic, project row)
     - 45 deg
     - 65.6 deg
     - 66.6 deg
     - 65.2 deg
   * - Comparator noise, estimate from .noise, schematic (comparator_noise)
     - 300 uV
     - 234 uV
     - 203 uV
     - 267 uV
   * - Charge per spike, model against transistors at the model's code (model_qspike)
     - 3%
     - 0.095%
     - 0.118%
     - 0.235%
   * - Spikes on the pattern at a loaded code 8, transistors and model (pattern_count)
     - 1 spike
     - 11, 11
     - 10, 10
     - 12, 12
   * - Firing-rate spread of 64 modelled neurons after the trim (population_rate_sigma), model
     - 1%
     - 1.10%
     - 1.32%
     - 0.89%

The last 30-sample run at tt (``make trim-mc30`` on commit 638b3ae) released rst_n before the bias had settled
and dropped bit 3 in every sample, so its spread is no figure of this design. It has not been repeated yet.

The drift bench runs each corner's process at 1.2 V and 0, 27 and 70 C. Its charges at tt are 1.1764, 1.1873
and 1.1776 pC. The DAC INL row reads synapse 0's DAC in the extracted core and one spf_dac schematic, as
synapses 1 to 7 have it, on the same gate lines.

.. image:: img/qspike_corners.png

The trimmed charge and the charge at code 8 at each corner, the nominal run and its 6 mismatch samples, from the
``trim`` deck of the same run.

.. image:: img/membrane_tt.png

The membrane at tt during the search and then with synapse 0 held at code 2, from the ``trim`` deck of the same
run. The three events on synapse 1 that bring each first spike early show as steps. The spike and ready traces
are scaled.

.. image:: img/dac_tt.png

The synapse 0 DAC at tt on the extracted core, mismatch sample 1 of the ``dac`` deck in the same run. The plots
are drawn by ``tools/plot_datasheet.py`` from the data and logs that the benches leave in that run.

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
and the leak reference use the same unit. An on steering switch is judged too, and an output switch with its
minimum-length segment in series is one stack. Copies that carry no current (the start-up cell's sense copy
once it has let go) and off switches are listed as off and not judged.

The worst case is ss_cold at 0 C and 1.08 V with every DAC delivering code 15 into a membrane held at 0.42 V.
There the readback of the extracted core (``signoff sim signoff/spenfire.toml readback --corner
tt,ss_cold,ff_hot`` on commit 1837374) reads:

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
     - 10.31
     - 7.41, 16.00
     -
   * - on output switch and its segment
     - 9.75
     -
     -

The largest stack figure of the whole run is 10.44 per volt (tt, 0 C, 1.08 V), and the largest switch figure
10.04. The master's cascode falls 150 mV
below its saturation voltage at ff_hot, 70 C and 1.32 V. It sits inside the master's diode loop, so the copy
moves by 0.059% at most there, which the readback prints as the master's copy error. This is accepted (see
``doc/failures/master-cascode.rst``).

Blocks
------

Each figure below is printed by the block's own bench on the schematic without mismatch, from
``signoff sim signoff/spenfire.toml BENCH --corner tt,ss_cold,ff_hot --schematic`` on commit 21a2f9a (bench
name in the first column), and the follower's on commit 6960942. ``unit_montecarlo`` and ``stack_known_answer`` are from commit 5de7d6d, and
spf_unit has not changed since. Only the follower's phase margin judges a row (the project's own row
follower_phase_margin_schematic), so CI runs that bench and no other here. The four corner crossings are in
``doc/crossings.rst``.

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
     - 299.2, 0.016, 0.019
     - 299.9, 0.010, 0.013
     - 298.0, 0.014, 0.020
     - no ringing
   * - mirror_step
     - settling to 1% after a step of the bench current, up and down (us)
     - 25.6, 26.2
     - 24.3, 25.0
     - 26.5, 27.1
     -
   * - dac_headroom
     - source stack and cascode above saturation, code 15 into 0.42 V (mV)
     - 97.8, 231.3
     - 69.8, 156.0
     - 135.2, 269.4
     - 50
   * - dac_headroom
     - drop across the MSB output switch and its segment (mV)
     - 4.9
     - 15.3
     - 3.5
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
     - largest step between adjacent codes, as a share of the smaller (%)
     - 3.32
     - 3.34
     - 3.31
     - 3 (``spf_integrator.limits.toml``, once drawn)
   * - integ
     - largest capacitance shift between a 10 us and a 1 ms ramp, over the codes (%)
     - 0.04
     - 0.001
     - 1.18
     - printed only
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
     - the generator alone, without the reset's feedback: spike width, membrane hold and bias copy (us, us,
       nA)
     - 0.71, 2.04, 20.0
     - 0.71, 2.09, 20.0
     - 0.72, 2.00, 20.0
     - 0.2 to 1, 1.2 to 3
   * - follower
     - phase margin at 0.02, 0.3 and 2.4 uA of dump current (degrees)
     - 65.6, 71.5, 77.4
     - 66.6, 72.2, 77.5
     - 65.2, 71.4, 77.8
     - 45
   * - follower
     - offset, dump less mem, at 0.1 and 0.35 V with 2.4 uA, and the worst (mV)
     - -6.50, -6.87, -8.22
     - -4.93, -5.35, -6.98
     - -3.74, -4.12, -5.89
     - see Membrane at rest
   * - follower
     - recovery to within 2 mV after mem steps from 0.4 to 0.1 V, and the rest at 1.2 us (us, mV)
     - 0.92, -0.21
     - 0.93, -0.21
     - 0.90, -0.20
     - a few mV at 1.2 us
   * - follower
     - own supply current (uA)
     - 0.29
     - 0.29
     - 0.29
     - 0.3

The unit sigma reads 1.12 to 1.33% against the 1.06% that the plan expected. The trimmed charge holds within
its limit with it (worst sample 2.34%). The master's diode loop settles without ringing, in about
21 us to 1%. The comparator and the pulse generator take their bias through cascoded NMOS copies, which deliver
within 0.2% of the 100 nA and 20 nA they are meant to.

Model
-----

The model (``tools/spf_model.py``) is event-driven and steps the logic one clock cycle at a time, as
``spf_ctrl`` runs it, so the trim search, clr, the two-flop synchroniser and the decision 4 cycles after
delivery are the logic's own. Between clock edges the membrane follows

::

   C(k) dV/dt = sum over s of sel_s I(w_s) - I_leak(l),   with V never below vrst

where k is the trim code, I(w) is a synapse's current at weight w and I_leak(l) the leak at code l (off until
ready). Each event that ends adds its switching error ΔQ(w), so one event delivers w I_u T + ΔQ(w). The
comparator trips when V reaches V_th = vref + V_os, and the spike follows after a delay t_d that depends on the
membrane's slope. The membrane is then held at vrst for the refractory time t_hold, and charge arriving
meanwhile is lost. It is released at vrst + ΔV_rel + I_in R_rst, the hold drop that the input current makes
across the reset path, and the comparator rearms once V is below V_th less its hysteresis. In steady firing at
a constant input I the charge per spike is therefore

::

   Q = C(k) (V_th - V_rel) + I t_d(I / C(k))

Every parameter comes from block runs that the ``model``, ``pattern`` and ``population`` benches make at their
own corner on every run, through the same netlists as the neuron (``tools/model_blocks.py``), and no bench
reads another's results.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - I(w), synapse 0 at each weight
     - DC sweep of synapse 0 in the extracted core, output at 0.25 V
   * - ΔQ(w) at weights 1, 2, 4, 8 and 15
     - transient of one 1 us event through the neuron's select buffer
   * - C(k), every code
     - AC at 100 kHz of spf_integrator at mid swing, plus the rest of mem's capacitance from an AC run of the
       analog neuron with its logic pins held (code 8)
   * - V_os, hysteresis
     - DC trip points of spf_comparator, rising and falling
   * - t_d against slope
     - integrator, comparator and pulse generator in their loop, fed 1.2 uA, 300 nA and 40 nA
   * - t_hold, spike width
     - the same loop run
   * - ΔV_rel, R_rst
     - the analog neuron's release level at code 2, the reset path's resistance by operating point
   * - I_leak(l)
     - operating points of spf_integrator at each leak code, mem at 0.25 V
   * - unit sigma
     - 100 spf_unit instances with the PDK's mismatch, fixed seed
   * - V_os spread
     - 64 spf_comparator instances with mismatch, one DC sweep
   * - noise
     - .noise of the comparator at its trip point (an estimate; ngspice has no periodic noise analysis)

Parameters at each corner, from the block runs of the ``model`` bench in the run of ``.ci/run`` on commit
05e208f (synapse 0 from the extracted core, the other blocks as schematics):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - I(1), I(2), I(15) (nA)
     - 20.05, 40.09, 300.6
     - 20.03, 40.07, 300.5
     - 20.17, 40.21, 300.7
   * - ΔQ(1), ΔQ(2), ΔQ(15) (fC)
     - 0.51, 0.19, 1.98
     - 1.15, 2.49, 7.02
     - -0.23, -2.51, -3.41
   * - C(0), C(15) (pF)
     - 3.167, 4.766
     - 3.471, 5.228
     - 2.864, 4.304
   * - mem's capacitance outside the integrator (pF)
     - 0.114
     - 0.113
     - 0.114
   * - V_os, hysteresis (mV)
     - 0.04, 2.75
     - 0.11, 2.45
     - -0.06, 6.95
   * - t_d at 301, 75 and 10 mV/us (ns)
     - 37, 46, 61
     - 44, 52, 58 (at 274, 69, 9)
     - 30, 42, 68 (at 334, 83, 11)
   * - t_hold, spike width (us)
     - 1.86, 0.53
     - 1.92, 0.53
     - 1.82, 0.54
   * - ΔV_rel (mV), R_rst (kOhm)
     - -0.60, 1.46
     - -0.43, 1.60
     - -0.37, 1.42
   * - I_leak, code 1 and code 7 (nA)
     - 0.481, 3.36
     - 0.469, 3.27
     - 0.485, 3.44
   * - unit sigma (%)
     - 1.24
     - 1.33
     - 1.12
   * - V_os spread, 64 draws (mV, one sigma)
     - 3.76
     - 4.15
     - 3.63
   * - comparator noise, estimate (uV rms)
     - 234
     - 203
     - 267

The trim steps are 2.69% of the mid capacitance at every corner. The switching error of one event at weight 1
reads 1.15 fC at ss_cold, over the 1 fC that the plan allows; it is 0.1% of the charge per spike.

The ``model`` bench runs the model's search, loads the code it finds through trim_in on the transistors (the
held deck, synapse 0 at code 2, leak off) and compares the two charges per spike. The ``pattern`` bench runs
the 100-event pattern on the transistors at a loaded code 8 with leak 3, and the model on the same events at
the code the transistors ran. The ``population`` bench draws 64 neurons, each with its own fixed seed: its
DAC units and master from the unit sigma, its base and trim capacitors as cap_cmim instances with the PDK's
mismatch, its comparator offset from the 64 comparator draws, and comparator noise at every approach to the
threshold. Each is trimmed by the model's search and then run with synapse 0 held on at weight 2.

The model agrees with the transistors within 0.63% on the charge per spike, and to within one part in a
million at tt and ss_cold. The close agreement is not a fit: no parameter is taken from a whole-neuron run with the
logic, and the model and the held deck differ by 0.6% in the input current and by 0.6% the other way in the
interval, whose product is the same charge. At ff_hot the membrane's capacitance reads 1.3% higher at 3 kHz
than at the 100 kHz of the block run, probably from leakage of the floating plates of the off trim bits, and
the model leaves that out. The model does not hold the DACs' idle leakage either (about 0.3 nA per idle DAC
at ff_hot with mem at 0.1 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Model's trim code
     -
     - 7
     - 4
     - 11
   * - Charge per spike, model and transistors (pC)
     -
     - 1.17856, 1.17856
     - 1.18602, 1.18602
     - 1.17966, 1.18714
   * - Model against transistors (%)
     - 3
     - 0.0001
     - 0.00004
     - 0.63
   * - Spikes on the pattern, transistors and model
     - within 1
     - 11, 11
     - 10, 10
     - 11, 11
   * - Firing rate of 64 neurons, mean (kHz)
     -
     - 31.70
     - 31.55
     - 31.82
   * - Rate spread at code 8, one sigma (%)
     - reported
     - 1.53
     - 1.67
     - 1.44
   * - Rate spread after the trim, one sigma (%)
     - 1 (stretch)
     - 1.10
     - 1.30
     - 1.06

The model's search finds the same codes as the transistors' search in the trim deck. The rate spread after the
trim misses the stretch limit of 1% at every corner. Two terms set it. The search settles on the largest code
that still fires, so each neuron sits anywhere within one 2.69% step below its reference, a spread of
2.69/√12 = 0.78% by itself. The rate is then taken at weight 2, carried by bit 1's two units, while the trim
was set by all fifteen units of synapse 0, and with a unit sigma of 1.24% the ratio of the two spreads by about
0.8%. Together these give about 1.1%, as the run shows, so the 1% needs a finer trim step or larger units, not
a change of the model.

.. image:: img/population.png

The rate of each modelled neuron against the population's mean, at a loaded code 8 and after its own search,
drawn by ``tools/plot_datasheet.py`` from the ``population`` runs of the same CI run.

Control logic
-------------

``spf_ctrl`` is synthesisable SystemVerilog. In the neuron's benches it runs in Icarus through d_cosim, with
the transistors. It has its own testbench around a behavioural model of the analog neuron, in which the
membrane is a charge on a capacitance set by the trim code, fed 20 nA a unit for each selected cycle, with a
threshold, a comparator delay of 80 ns to 1.8 us, a spike of 0.2 to 1 us and a refractory hold of 1.2 to 3 us.
The testbench checks every cycle of 36 searches whose capacitances reach every trim code from 0 to 15 against
the code the arithmetic gives, a trip 3.5 us after delivery with a 3 us hold in each of the four trials, the
decision window (a trip 1.9 us after delivery counts, one at 2.2 us misses), trim_load at five codes, events
and the leak held off until ready, the event timing (each event steers for exactly one period and sel changes
only on rising edges), and rst_n asserted during clr, during delivery and in run mode. The reset test holds
every output free of x and z at 3,147 check points after reset, while clk, spike, trim_load, trim_in, ev, w0
and leak are left as x wherever a user could leave them floating.

The logic goes through the PDK's stock OpenROAD flow (``tools/flow.py`` with ``flow/spf_ctrl``) at a 1 MHz
clock, repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the standard cells. The spike
pin clocks the capture flag, so its crossing into clk is held to one period with the clock latency ignored and
no hold check. The slack is then read at each corner alone with a derate of 5% (0.95 early, 1.05 late).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Failures of the testbench
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Violations after detailed routing
     - 0
     - 0
   * - Worst setup slack, slow and fast, derated (ns)
     - 599.54
     - 0 or more
   * - Worst hold slack, slow and fast, derated (ns)
     - 0.125 (fast corner)
     - 0 or more
   * - Cells, area
     - 154 cells, 2,934 um2 at 37% utilisation
     -

The setup slack is large because the clock is slow. Its worst path runs from w0 to code0 inside the 200 ns
input and output delays. The worst hold slack is at the fast corner. The figures come from the ``logic`` and ``flow`` benches in the run of ``.ci/run`` on commit 05e208f.

Layout
------

spf_core holds the master (10 units), the cascode bias branch, the NMOS bias copies and the DAC of synapse 0
(15 units with their switches and gating). It is drawn by ``layout/spf_core.tcl`` in Magic from the PDK's
device generators: 27 unit columns (10 master units, 15 DAC units, the reference and the leak unit) stand in
mirror-symmetric order about the middle DAC unit, between two dummy columns at each end, under straight gate
lines in one n-well, with substrate ties along every NMOS row, over a strip of the steering switches, the gating
logic, the cascode bias branch and the NMOS copies. Each output switch has its minimum-length segment beside
it, and the dump line leaves the cell on Metal2 at its right edge as the port dump. The other synapses, the
integrator, the follower, the comparator, the pulse generator and the start-up cell are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Area
     - 18,029 um2
     - ``signoff run signoff/spf_core.toml`` on commit 0fbc75c
   * - DRC and LVS
     - clean, netlists match
     - the same run
   * - DAC INL on the extracted core, worst of 16 samples (tt, ss_cold, ff_hot)
     - 0.056, 0.059, 0.067 LSB (limit 0.5)
     - the same run
   * - LU.b, largest distance from an N+ area outside a well to a substrate tie
     - 0.690 um (rule 20, margin 19.310 um)
     - ``python3 tools/rule_margins.py build/gds/spf_core.gds``
   * - Space beside a wide line, worst margin over Metal1 to TopMetal2
     - 0.460 um (Metal1, 0.680 um against 0.22 um beside lines wider than 0.3 um)
     - the same script

.. image:: img/spf_core_layout.png

The layout of spf_core, drawn by ``tools/plot_layout.py`` from the GDS that ``make layout`` writes.

Open items
----------

Only spf_core is drawn. The integrator, the follower, the comparator, the pulse generator, the start-up cell
and synapses 1 to 7 are simulated as schematics with estimated wire loads, and their start-up and rest figures
come from those schematics. The analog top holds 1,356 transistors (each m of a kit device counted), 256 more
than the 1,100 budgeted. The three-segment source stack adds one device to each of the 132 units, the follower
adds 125 (most of them segments of long, matched stacks), the output switches' segments 32 and the start-up
cell 9.

The integrator's largest step between adjacent trim codes reads 3.31 to 3.34% on the schematic, against the 3%
that its own limits file sets once it is drawn. The step from code 0 to code 1 is one unit on the 30-unit base,
so it exceeds 3% by the plan's arithmetic, whatever the layout.

At ff_hot the reset switch leaks about 62 pA out of a membrane near 0.38 V, so a ramp of 1 ms reads up to 6.1%
more capacitance than a 10 us ramp before that current is taken out, and the charge per spike at very low input
rates is higher by about as much. Its source is at vrst and its gate at vss, so only a longer or stacked switch
would cut it, at the cost of the 2 kOhm that the hold drop needs.

The follower's phase margin is 65 to 67 degrees on the schematic, and 58 to 61 degrees with 100 fF more on
the dump line, which the wiring of a drawn follower will add. Its offset is deliberate and differs by corner
(-3.7 mV at ff_hot, -6.5 mV at tt). With mismatch its spread is 1.27 mV (one sigma, 24 seeds at ff_hot, the
follower alone), which the memleak figures above include.

With mismatch, the on output switch stack reads up to 21.7 per volt in the readback at ss_cold, 0 C, 1.08 V and
a 0.42 V membrane (mismatch sample 1 of a 6-sample readback on commit 64b9965, outside CI). Its minimum-length
segment keeps the halo's threshold of about 0.58 V there, so a sample with a high threshold leaves the
segment only some 50 mV of overdrive. The weight_gmid row judges the nominal runs, where the switch reads
10.04 at most. A switch in series with the cascoded unit carries the unit's current whatever its gm/ID, and the
dac_headroom bench reads its drop at 15.3 mV against 30.

When off, the start-up cell's sense copy draws about 39 pA of gate current from vbp at ff_hot, 0.02% of the
master's 200 nA, which moves every weight by as much.

Input through one synapse, up to its full weight of 300 nA, holds the charge per spike within 3% of nominal.
With several synapses driven at once, about 1.2 uA in all, the charge per spike is more than 3% above nominal,
a failing case: the membrane keeps rising through the comparator's delay, the I t_d term of the charge per
spike under Model. No bench of the project drives several synapses at once. The model's currents, the modelled
yield of a large population and CI's 30-minute aim are not done yet. The firing-rate spread of the modelled
population after the trim is 1.06 to 1.30%, over the stretch limit of 1%, for the reasons given under Model.
