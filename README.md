# spenfire

spenfire is a leaky integrate-and-fire neuron with eight current-mode synapses, built as transistor-level hard
IP on IHP SG13G2 for an always-on sensor chip at 1.2 V (1.08 to 1.32 V, 0 to 70 C). An event on a synapse
steers that synapse's weight, from 0 to 15 units of 20 nA, onto a 4 pF membrane for one 1 MHz clock period.
When the membrane crosses 0.4 V the neuron emits a spike and holds the membrane at 0.1 V for its refractory
time. Every weight is an above-threshold copy of one 200 nA bench current, and a binary search at start-up
trims the membrane capacitor against synapse 0 itself, so the input charge that fires one spike is held near
1.184 pC.

```
 ibias 200 nA ─► spf_mirror ──vbp, vcp──► spf_dac x8 ──────┐            vref 0.4 V
                 (spf_core with DAC 0)                     ▼                │
                                                   spf_integrator ──mem──► spf_comparator ──fire──► spf_pulse ──► spike
 ev, w, leak, trim_in ─► spf_ctrl ─sel, code0, trim,──┘  ▲ vrst 0.1 V                                  │
 clk 1 MHz, rst_n ─────►  (logic)   leak_en, clr         └──────────────── rst ◄──────────────────────┘
                             ▲
                             └──────────── spike, captured asynchronously
```

The analog blocks are hand-written SPICE in `cells/`, the logic is SystemVerilog in `rtl/`, and the benches
are plain ngspice decks in `benches/` in which the logic runs through d_cosim and Icarus. Each weight current
flows through a unit of two PMOS stacks, a source stack of three 0.3 by 10 um segments and a cascode stack of
10 plus 5 um at 0.15 um. The readback bench finds every such stack in the netlist it is given, schematic or
extracted, and computes the stack's gm/ID from the operating point of its segments.

spf_core, the master mirror with the DAC of synapse 0, is drawn in Magic from the kit's device generators by
`layout/spf_core.tcl` (common-centroid unit columns with dummies over a strip of bias copies and switches).
`make layout` writes its GDS under `build/`. Every row that includes spf_core simulates its extracted layout
(capacitance only), and the other blocks are schematics. `doc/datasheet.rst` describes the blocks and their
use.

## Results

Figures from the run of `.ci/run` on a clean clone of commit 8e21114 (8 cores). Every row that includes
spf_core simulates its extracted layout, and the integrator, the comparator, the pulse generator and synapses 1
to 7 are schematics. The mismatch rows add fixed-seed samples to the nominal run (6 for the trimmed charge, 16
for the INL), and each figure is the worst of its runs at that corner. The drift bench sets 1.2 V and its own
temperatures at each corner's process.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Charge per spike after trim, nominal (function_typical, function_corners) | 3% | 0.35% | 0.26% | 0.35% | met |
| Charge per spike after trim, worst of 6 samples (qspike_trimmed) | 3% | 1.56% | 1.82% | 2.34% | met |
| Charge per spike before trim, code 8, worst of 6 samples (qspike_untrimmed) | reported | 3.77% | 13.5% | 8.1% | stretch |
| Trim code found, nominal | | 7 | 4 | 11 | |
| DAC INL, worst of 16 samples, synapse 0 and an spf_dac (dac_inl) | 0.5 LSB | 0.050 | 0.053 | 0.068 | met |
| DAC INL, worst of 16 samples, synapse 0 on spf_core alone (core_dac_inl) | 0.5 LSB | 0.050 | 0.053 | 0.060 | met |
| gm/ID of weight stacks, worst of 0 and 70 C, 1.08 and 1.32 V (weight_gmid) | 12 /V | 10.43 | 10.31 | 10.41 | met |
| DAC stacks above saturation, worst of the same (readback) | 50 mV | 69.8 | 69.2 | 56.6 | |
| Charge drift 0 to 70 C at 1.2 V (qspike_drift) | 5% | 0.14% | 0.14% | 0.47% | met |
| Static supply current (idle_current) | 8 uA | 4.22 uA | | | met |
| Start-up settling of synapse 0 within 0.3% (startup) | 50 us | 45.3 us | 46.6 us | 41.9 us | met |
| Comparator noise, estimate from .noise, schematic (comparator_noise) | 300 uV | 234 uV | 203 uV | 267 uV | stretch, met |
| Spikes on the 100-event pattern at a loaded code 8 | | 11 | 11 | 11 | model pending |

The startup bench (`tools/startup.py`) finds synapse 0's dump load by its nets in the netlist it is given, as
the readback finds its stacks, and runs `benches/startup.sp` with that device's current. The start-up takes
most of the 50 us because the cascode line rides up with the supply and the master waits for the bench current
to slew its gate line (`doc/failures/startup-cascode.rst`); the margin is 3.4 us at ss_cold. The dac bench of
`signoff/spenfire.toml` (`benches/dac_synapses.sp`) reads synapse 0's DAC in the extracted core and one spf_dac
schematic, as synapses 1 to 7 have it, and takes the worse INL of the two, so the planted fault in the spf_dac
schematic is caught (`doc/failures/dac-coverage.rst`). The drawn core has its own layout fault, which the LVS
of `signoff/spf_core.toml` catches. Every part not built yet (the model, the population run, the logic bench
and the flow run) stands in `signoff/pending`.

### Schematic against extracted core

At tt without mismatch (`signoff sim signoff/spenfire.toml BENCH --corner tt --samples 0`, with and without
`--schematic`, on commit 5de7d6d):

| Figure | Schematic | Extracted core |
|---|---|---|
| DAC full scale, output at 0.1 V and 0.4 V (nA) | 300.675, 300.554 | 300.681, 300.560 |
| DAC INL, output at 0.1 V (LSB) | 0.00221 | 0.00221 |
| Trimmed charge per spike (pC), trim code | 1.1961, 8 | 1.1799, 7 |
| Trimmed charge error (%) | 1.02 | 0.35 |

The extracted core adds the wiring of synapse 0's output to the membrane, so the search settles one code
lower. The extracted figures are those of the CI run on 5de7d6d. The CI run on 8e21114, with the whole-neuron
fixture's later clock and maximum step, reads 1.17986 pC at code 7 on the extracted core.

### Trimmed charge with 30 samples

`make trim-mc30` runs the trim deck with 30 fixed-seed mismatch samples at tt outside CI. On commit 638b3ae
(extracted core, the other blocks as schematics; 28 minutes on 8 cores) every sample met the 3% limit. The
worst, sample 10, read 1.1489 pC, 2.97% under the nominal 1.184 pC, with 0.03% to spare. The 30 charges average
1.1803 pC with a standard deviation of 1.08%; 28 samples trimmed to code 7 and two to code 6; two of the 30
lie beyond 1.6% (2.01 and 2.97%). The nominal run read 1.1799 pC (0.35%). Before the trim, at code 8, the
worst sample was 5.1% off. With a spread of 1.08% around a mean 0.3% under nominal, the 3% limit sits about 2.5
standard deviations from the mean on the low side, so a larger population than 30 would be expected to hold a
few neurons outside it. By the trim's arithmetic the search removes the capacitor's spread but not synapse 0's
own full-scale error, against which it trims, and it leaves up to one step of the trim code; the run does not
break the spread down by cause.

## Running it

The main job runs the 100-event pattern on the whole neuron at the typical corner and prints the spike count
and the trim code:

    make pattern

The tests build the logic, the generated decks and the layout, run pytest, and run `signoff run` on
`signoff/spf_core.toml` and `signoff/spenfire.toml`:

    make test

`.ci/run` installs what the tests use and then runs `make test`. Two targets run outside CI: `make trim-mc30`
runs the trim deck with 30 fixed-seed mismatch samples at tt, and `make crossings` runs every block bench at
the four corner crossings of `signoff/crossings.toml` (results in `doc/crossings.rst`).

## CI time

On this machine's 8 cores, `.ci/run` on a clean clone of commit 8e21114 took 2631 s (43.9 minutes), with
nothing else running. That is under the ceiling of 45 minutes and over the aim of 30. A second run, on a
clean clone of commit 1747202, printed the same 664 figures and took 2497 s (41.6 minutes). The run on commit
03c7da1, with the same rows, took 2946 s.

The table gives the wall time of one run of each bench in the 8e21114 run, each simulation on its own core.
The drift bench runs its two held runs at once, so it takes two cores for part of its time.

| Bench | Runs | Seconds a run (median) |
|---|---|---|
| trim | 21 | 459 |
| pattern | 3 | 1045 |
| drift (command, wall time) | 3 | 700 |
| idle | 1 | 92 |
| startup (command) | 3 | 100 |
| dac (two DACs) | 48 | 31 |
| dac in `signoff/spf_core.toml` | 48 | 22 |
| dac with the planted spf_dac fault | 48 | 26 |
| readback (command) | 12 | 10 |
| cmpnoise | 3 | 3 |

The trim deck dominates. signoff takes the rows in their locked order, so the eighteen trim samples run first,
then the dac and readback runs, then the drift and pattern runs, and the three nominal trim runs of the
function rows come last: the last of them started 1843 s into the 2283 s of the spec checks. The cuts that
weaken no check are: the drift's held runs load their code and never search, the pattern runs at a loaded
code, a burst of three events brings the first spike of each measured phase early, and the trim deck's second
phase reuses the first phase's no-input current. The whole-neuron fixture's clock now crosses vdd/2 at one
corner of a slow waveform instead of on 2 ns edges, and the decks take a 50 ns maximum step in place of 20 ns
(`doc/failures/digital-clock.rst`). With both, a trim run took 459 s against 553 s in the CI run on 5de7d6d,
and the nominal tt run read 1.17986 pC against 1.1799 pC. A 100 ns step would save more, but it stopped one
trim sample (`doc/failures/timestep.rst`). The charge tolerance that the extracted core needed costs about 17% on every
whole-neuron run. The planted faults rerun the dac bench at every corner and sample (190 s), and spf_core's
layout, extraction, LVS, DRC and its own dac rows take about 3 minutes.

## Tools

The project needs `signoff`, the sign-off command of this team, on the PATH. It judges every figure against
the locked rows in `signoff/spenfire.limits.toml` and `signoff/spf_core.limits.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason, and CI passes on it. The simulations need ngspice with d_cosim, Icarus
Verilog, Magic with the IHP tech files and the IHP SG13G2 PDK under `$PDK_ROOT`. The logic's place-and-route
needs OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`. pytest, numpy, scipy and the klayout module
come from PyPI.
