Design review
=============

The plan was broken down by reviewers who saw only the specification, the plan and the locked rows. Each
finding below holds a failing case that was worked by hand, and the fix that is now in the design. Two cases
came from a second reading of the plan (R1 and R2).

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The bit was decided 2 cycles after delivery. A crossing late in delivery reaches the two-flop
       synchroniser after that edge and is scored as no fire, so the search settles 1 to 10% low.
     - breaks the trimmed charge and both function rows
     - Decide 4 cycles after delivery ends. The model's search must use the same window.
     - logic bench (a trip 1.9 us after delivery counts, one at 2.2 us misses); trim deck at every
       corner
   * - 2
     - Resting 0.3 V below vref at code 2, a slow first stage takes 0.8 to 1.5 us to trip on a 10 mV/us ramp
       and adds 2.6 to 4.9% to the measured charge, which the static trim never sees.
     - breaks the trimmed charge at every corner
     - Low-gain preamplifier with a diode share in its load, no band-limit capacitor, second stage of 0.8 uA,
       delay at most 80 ns on 10 mV/us
     - ``cmp_delay`` block bench at tt, ss_cold and ff_hot; the model's delay against slope from its loop run,
       and model_qspike at every corner
   * - 3
     - Reading the input current in vrst during the hold catches the decaying reset current, 16% to 26 times
       too high.
     - breaks every row built on the charge measurement
     - Mean vrst current over a whole spike period less its no-input mean, times the integration time
     - trim deck; model_qspike, whose model charge comes from block runs alone, agrees with the measurement
       within 0.63% at every corner (no test on a synthetic waveform is built)
   * - 4
     - A 36 kOhm reset path leaves up to 86 mV on the membrane at release with all eight synapses at 15.
     - breaks the pattern count, biases the charge by 0.5%
     - Reset switch at most 2 kOhm, the model releases at vrst plus the hold drop
     - ``integ`` block bench (0.55 to 1.63 kOhm, 0.86 to 1.29 mV at 2.4 uA); the model's release level and
       pattern_count at every corner
   * - 5
     - A leak reference diode with its source at vss cuts the leak 30 to 70 times and makes it swing 2.4
       times over temperature.
     - the leak pins do almost nothing
     - Reference diode in the integrator with its source at vrst, fed by a 20 nA copy
     - ``integ`` block bench, 0.50 to 0.55 nA a unit at 0 C and 70 C
   * - 6
     - A trial that did not fire leaves the membrane just under vref, so the first small event after ready
       fires.
     - uses the whole pattern-count allowance
     - clr held before ready on both the search and the trim_load path (4 cycles, see R1)
     - trim deck prints the membrane at ready (0.0009 mV above vrst at tt); the logic bench checks clr
       before ready on both paths
   * - 7
     - The gate lines (about 8 pF on a 1.5 uS master) settle in 4 to 6 us, slewed only by the bias current
       after a fast ramp, so a trim 10 us after power-up keeps a wrong MSB.
     - corrupts the trim
     - rst_n is held low at least 50 us after vdd and ibias (a datasheet requirement). With the cascode
       master the cascode line also rides up with the supply, and synapse 0 settles only 42 to 47 us after
       the ramp (``doc/failures/startup-cascode.rst``).
     - ``startup`` row at every corner on the extracted core
   * - 8
     - The leak pins drove the sink during the search, taking 11 fC from each trial at leak 7.
     - takes 1% of the charge budget
     - Leak gated by the logic until ready
     - trim deck runs the search with the leak pins at 7
   * - 9
     - A unit sized for gm/ID 11.5 must be 16 to 27 um long, past the model's 10 um, and a stack reads a
       higher gm/ID at its drain end.
     - breaks the gm/ID row or the trimmed charge
     - First fixed with a drain-end segment sized alone, which could not work (S1). The weight device is now
       the whole stack.
     - ``unit`` block bench; ``readback`` row, see S1
   * - 10
     - The unit stack needs up to 1.24 V against 1.08 V, and 130 such units cost 260 CPU-minutes.
     - DAC out of saturation at ss_cold, CI past 30 minutes
     - 50 mV above saturation for the source stack and the cascode stack at a 0.42 V membrane. The neuron
       has 1,125 transistors, 25 over the plan's 1,100, and the whole-neuron benches start from a supply
       ramp rather than an operating point (see S4).
     - ``readback`` margins in both states; ``dac_headroom`` block bench; CI time in the README
   * - R1
     - With a 3 us refractory time, a trip 3.5 us after delivery holds the membrane until 6.5 us, but the next
       delivery started at 6 us and lost 150 fC, so the search ended at code 3 instead of 7.
     - breaks the trimmed charge in rare draws
     - clr held 4 cycles, longer than the longest refractory time, before every delivery and before ready
       (trials of 12 cycles, 52 cycles in all)
     - logic bench: a trip 3.5 us after delivery with a 3 us hold, in each of the four trials
   * - R2
     - An ``.op`` after a transient is a fresh DC solution with every DAC on its dump side, so output switches
       and the cascode headroom at a 0.42 V membrane were never read.
     - an out-of-saturation cascode or a weak output switch passes the gm/ID row
     - A second ``.op`` with every select line on at code 15 and the membrane held at 0.42 V by the bench; the
       worst gm/ID and the margins cover both states. The case held: an MSB output switch read 13.7 at ss_cold,
       0 C and 1.08 V, and 0.5 um switches bring it to 5.0.
     - ``readback`` deck at every corner, 0 C and 70 C, 1.08 V and 1.32 V
   * - S1
     - One 0.15 by 10 um PMOS at 20 nA reads gm/ID 12.4 at 0 C at every process corner, and so does the
       drain-end segment of any stack, because it carries the whole current at its own size. Judged per
       segment the gm/ID row can never be met.
     - the gm/ID row open at every corner
     - A weight device is the stack (one gate, one well), which conducts as one device of the total length.
       Its gm/ID is dI/dVg of the whole stack, computed from the segments' id, gm, gds and gmb. The cascode is
       a stack too.
     - ``stack_known_answer`` block bench (two 10 um segments against one 20 um device, within 2%);
       ``tests/test_readback.py`` (a lone segment, a swapped order, a dropped gmb, an unordered stack);
       ``readback`` row at every corner, 0 and 70 C, 1.08 and 1.32 V
   * - S2
     - Each instance carries its own 4 nm width error, 2.7% of a 0.15 um segment at any length. A unit of two
       0.15 um segments reads 2.2% in a one-unit Monte Carlo, which puts DAC 0's gain against the master at
       1.8% at two sigma and the charge budget at -3.7% and +3.6%.
     - breaks the trimmed charge with mismatch
     - Source stack of three 0.3 by 10 um segments, cascode stack of 10 plus 5 um at 0.15 um
     - ``unit_montecarlo`` block bench (fixed seeds, prints the unit sigma); ``qspike_trimmed`` with 6 samples
       at every corner; ``trim-mc30`` with 30 samples at tt outside CI, whose run on 638b3ae dropped bit 3 in
       every sample (D1) and so shows nothing about the spread
   * - S3
     - Probes written by schematic path find nothing once spf_core is extracted, because the extracted
       netlist renumbers its devices.
     - the gm/ID row has no value once the core is drawn
     - The readback is a command bench that finds each stack from the nets of the netlist it is given and
       orders it from its source end. The startup bench finds synapse 0's dump load the same way.
     - ``readback`` and ``startup`` at every corner on the extracted core; ``tests/test_readback.py`` on a
       schematic and an extracted netlist of the same stacks; ``tests/test_startup.py`` on the schematic and
       a renumbered netlist
   * - S4
     - The first cut took 31 minutes on 8 cores with 840 PSP instances. The new unit adds about 260, and the
       extracted core and its own configuration come on top.
     - misses the 30-minute CI aim
     - Every bench's CPU time is measured. The drift's held runs load the code and never search, the pattern
       runs at a loaded code, and the first spike of each measured phase is brought early by a short burst on
       synapse 1. The whole-neuron fixture's clock crosses vdd/2 at one corner of a slow waveform, so its
       edges no longer hold the solver to short steps, and the decks take a 100 ns maximum step
       (``doc/failures/digital-clock.rst``). The README gives the CI time against the 30-minute aim.
     - CI wall time and the CPU table in the README
   * - S5
     - The master's Vsg of about 0.47 V at ff and 70 C must hold both its source stack and its cascode, and no
       cascode bias saturates both the master's cascode and the DAC stacks there.
     - none, the copy ratio moves by less than 0.05%
     - Accepted. The readback prints the master's copy error.
     - ``readback`` at ff_hot, 70 C

Review of the complete design
-----------------------------

Once every row was met, the netlists, benches, model and layout were read again as a sensor designer uses the
neuron, with short runs on copies of the design and the waveforms of the clean-clone CI run of commit be988c0.
The findings are D1 to D8 (design), L1 to L10 (layout) and P1 to P5 (the plan's next step), and D9 comes from
a later reading of the README and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Finding
     - Fix
     - Test or run
   * - D1
     - The trim deck released rst_n at 20 us, before the datasheet's 50 us. Spike was still high from
       power-up and the bias still overshooting, so the first trial's membrane reached 0.302 V at tt and
       0.105 V at ss_cold and bit 3 was dropped whatever the capacitor.
     - Start-up device on vbp (spf_startup). Every bench releases rst_n at 50.25 us. The search starts only
       once spike has been low for four cycles in a row, on the trim_load path too.
     - The trim deck prints the membrane at the end of each trial's delivery (at tt 394.8, 404.2, 404.0 and 402.7 mV at the peak of the four deliveries, nominal run on commit 1837374). The logic bench has
       cases for a spike high at release and for trim_load. ``make trim-mc30`` with its code histogram
       is still to be run on this design.
   * - D2
     - The 32 off output switches of the idle DACs pushed 2.49 nA into a membrane at 0.1 V at ff_hot, so the
       membrane rested near 0.17 V and the charge after a 1 ms rest read about 22% low.
     - spf_follower holds the shared dump line at the membrane's voltage, and each output switch has a
       minimum-length segment in series.
     - ``memleak`` at every corner with six fixed-seed samples (7.0 to 8.0 pA at tt, 2.5 to 2.9 pA at ss_cold and -7.8 to 8.6 pA at ff_hot); ``make rest`` outside CI
       (0.49 mV of drift and 0.27% less charge for the next spike at ff_hot).
   * - D3
     - The off trim plates floated behind leaky switches, so at ff_hot a 1 ms ramp saw 10.6% more
       capacitance than a 10 us ramp.
     - Each trim switch is a stack of four minimum-length segments with its source at vrst, so an off switch sees a negative gate drive.
     - ``integ`` block bench, every code from a 10 us and a 1 ms ramp at every corner (at most 1.18% at ff_hot, code 0).
   * - D4
     - Six samples a corner cannot show a tail of a few tenths of a percent.
     - Open: the population bench is to print the trimmed charge of 1,000 modelled neurons a corner.
     - none yet
   * - D5
     - The model takes its weight currents from spf_core alone, and model_qspike compares current times
       interval on both sides, so an error in the modelled current cancels.
     - Open: currents from the whole neuron, and the interval and code of both sides printed.
     - none yet
   * - D6
     - Charge delivered during the comparator's delay is lost at reset, about +3.8% at 1.2 uA of input.
     - Open: the charge against input current is to be measured and stated.
     - none yet
   * - D7
     - A reset shorter than the datasheet's wait decides bit 3 on a partial delivery, and the 50 us wait
       had 3.4 us to spare at ss_cold.
     - Start-up device; the datasheet's wait is set from the startup row with its margin stated.
     - ``startup`` row at every corner (25.8, 19.9 and 19.7 us at tt, ss_cold and ff_hot after a 5 us ramp, extracted core, CI run of 6960942); a 10 us ramp outside CI (20.8, 22.8 and 26.6 us on the schematic).
   * - D8
     - Comments and notes said more than was run.
     - The output switch's comment gives its off leakage, the mirror's headroom comment names the
       dac_headroom run, the comparator-bias note describes the cascoded copies that are built, and the
       README and this table cite the 30-sample run for what it showed.
     - reading
   * - D9
     - The documents gave the charge per spike, the spike width and the rst_n wait without their conditions.
     - Each names its input or case; several synapses at once and a brief supply drop are failing cases.
     - reading
   * - L1
     - The drain tracks of bits 3 to 0 ran side by side, so the charge that moved them at an event was 7.9,
       39.7, 65 and 64 fF at codes 1, 2, 4 and 8 (per-event INL up to 0.44 LSB).
     - The follower holds the dump line at the membrane's level, so the drains no longer swing. Spacing or
       shielding the tracks is left for the core's redraw.
     - ``make event-charge`` on the extracted core (INL of the charge per event 0.009 to 0.018 LSB from a membrane at 0.1 V and 0.005 to 0.011 LSB at 0.35 V).
   * - L2
     - vbp carries about 25 fF and vcp 14 fF of wiring a unit in the extracted core.
     - spf_neuron's wire loads for synapses 1 to 7 take 2.63 pF on vbp and 1.47 pF on vcp.
     - ``startup`` row with those loads
   * - L3 to L6, L8, L10
     - Ports inside the cell, out0 beside dump, no p+ ring, shared logic rails, no nofill markers, generator
       offsets typed by hand.
     - Open: the core's redraw.
     - none yet
   * - L7
     - 82 of the 307 extracted devices are dummies, simulated in every run.
     - Kept as drawn.
     - counted in the README's CPU table
   * - L9
     - The core's 8:1 shape suits only a bottom row of the DAC block.
     - Synapse rows go above the core at its width.
     - none needed until the top assembly
   * - P1
     - Each millivolt of dump-to-membrane offset moves about 88 pA through the 32 off switches at ff_hot.
     - A minimum-length segment in series with each output switch, and a follower whose offset is skewed on
       purpose (-3.7 mV at ff_hot), so the off switches take back the gate current that the comparator and
       the follower's pair push into the membrane there. Its spread is 1.27 mV, one sigma.
     - ``memleak`` with the follower's mismatch, both signs
   * - P2
     - With the off plates on its output the follower would slew 0.3 V after every reset for 4 to 7 us.
     - The follower's load is the dump line alone, and it is back within 2 mV of the membrane 0.90 to 0.93 us
       after a reset.
     - ``follower`` block bench at every corner; trim deck
   * - P3
     - vbp rides up with the supply, and an ideal pulldown on vcp alone gave 32 to 40 us.
     - The start-up device acts on vbp.
     - ``startup`` row; trim with rst_n at the datasheet's wait
   * - P4
     - Trim, pattern and drift alone take about 260 CPU-minutes, and the later rst_n adds more.
     - Open: the cuts are not made yet.
     - CPU table in the README
   * - P5
     - A held membrane swept to 0.40 V trips the comparator and the reset in a DC solution.
     - The rest current is judged. The sweep stops at vref less 20 mV and is printed.
     - ``memleak`` (largest value -67.6 pA at ff_hot, from the reset switch)
