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

Figures from the run of `.ci/run` on a clean clone of commit 5de7d6d (8 cores). Every row that includes
spf_core simulates its extracted layout, and the integrator, the comparator, the pulse generator and synapses 1
to 7 are schematics. The mismatch rows add fixed-seed samples to the nominal run (6 for the trimmed charge, 16
for the INL), and each figure is the worst of its runs at that corner. The drift bench sets 1.2 V and its own
temperatures at each corner's process.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Charge per spike after trim, nominal (function_typical, function_corners) | 3% | 0.35% | 0.25% | 0.35% | met |
| Charge per spike after trim, worst of 6 samples (qspike_trimmed) | 3% | 1.56% | 1.82% | 2.34% | met |
| Charge per spike before trim, code 8, worst of 6 samples (qspike_untrimmed) | reported | 3.77% | 13.5% | 8.1% | stretch |
| Trim code found, nominal | | 7 | 4 | 11 | |
| DAC INL, worst of 16 samples (dac_inl, and core_dac_inl on spf_core alone) | 0.5 LSB | 0.050 | 0.053 | 0.060 | met |
| gm/ID of weight stacks, worst of 0 and 70 C, 1.08 and 1.32 V (weight_gmid) | 12 /V | 10.43 | 10.31 | 10.41 | met |
| DAC stacks above saturation, worst of the same (readback) | 50 mV | 69.8 | 69.2 | 56.6 | |
| Charge drift 0 to 70 C at 1.2 V (qspike_drift) | 5% | 0.14% | 0.15% | 0.47% | met |
| Static supply current (idle_current) | 8 uA | 4.22 uA | | | met |
| Start-up settling of synapse 0 (startup) | 50 us | no value | no value | no value | open |
| Comparator noise, estimate from .noise, schematic (comparator_noise) | 300 uV | 234 uV | 203 uV | 267 uV | stretch, met |
| Spikes on the 100-event pattern at a loaded code 8 | | 11 | 11 | 11 | model pending |

The startup deck reads synapse 0's full-scale current from the dump device by its schematic path, which the
extracted core renumbers, so the row has no value until the deck finds that device by its nets. On the
schematic it read 14.1, 14.2 and 13.2 us. The planted fault of the DAC schematic is no longer seen by any row,
because synapse 0's DAC is now simulated from the layout, and it stands in `signoff/pending` as a listed miss.
The drawn core has its own layout fault, which the LVS of `signoff/spf_core.toml` catches. Every part not built
yet (the model, the population run, the logic bench and the flow run) stands in `signoff/pending` too.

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
lower. The extracted figures are those of the CI run.

### Trimmed charge with 30 samples

`make trim-mc30` runs the trim deck with 30 fixed-seed mismatch samples at tt. Its command was started on
commit 5de7d6d and stopped before any sample finished, so that it would not share the machine with the CI run.
No result is recorded yet.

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

On this machine's 8 cores, `.ci/run` on a clean clone of commit 03c7da1 took 2946 s (49 minutes), with nothing
else running. That is over the aim of 30 minutes and over the ceiling of 45. Commit 5de7d6d adds only two rows
to `signoff/pending`, so it runs the same simulations. Its run took 3357 s and passed, but a separate job
of eight trim runs shared the machine with its first 14 minutes.

The table gives one run of each bench from the 5de7d6d run, read as the wall time of a simulation on its own
core (runs that started while the other job was running are left out of the median). The drift bench runs
its two held runs at once, so it takes two cores for part of its time.

| Bench | Runs | Seconds a run (median) | Runs in the median |
|---|---|---|---|
| trim | 21 | 553 | 13 |
| pattern | 3 | 1064 | 3 |
| drift (command, wall time) | 3 | 962 | 3 |
| idle | 1 | 156 | 1 |
| startup | 3 | 124 | 3 |
| dac | 48 | 18 | 48 |
| dac in `signoff/spf_core.toml` | 48 | 22 | 48 |
| readback (command) | 12 | 9 | 12 |
| cmpnoise | 3 | 3 | 3 |

The trim deck dominates. signoff takes the rows in their locked order, so the three pattern runs, the three
drift runs and the three nominal trim runs come after all eighteen trim samples and finish on few cores. The
cuts so far are: the drift's held runs load their code and never search, the pattern runs at a loaded code, a
burst of three events brings the first spike of each measured phase early, and the trim deck's second phase
reuses the first phase's no-input current. The charge tolerance that the extracted core needed
(`doc/failures/timestep.rst`) costs about 17% on every whole-neuron run. The planted faults rerun the dac bench at every
corner and sample (about 2 minutes each configuration), and the layout, extraction, LVS and DRC of spf_core take
about a minute.

## Tools

The project needs `signoff`, the sign-off command of this team, on the PATH. It judges every figure against
the locked rows in `signoff/spenfire.limits.toml` and `signoff/spf_core.limits.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason, and CI passes on it. The simulations need ngspice with d_cosim, Icarus
Verilog, Magic with the IHP tech files and the IHP SG13G2 PDK under `$PDK_ROOT`. pytest, numpy and the klayout
module come from PyPI.
