# spenfire

spenfire is a leaky integrate-and-fire neuron with eight current-mode synapses, built as transistor-level hard
IP on IHP SG13G2 for an always-on sensor chip at 1.2 V (1.08 to 1.32 V, 0 to 70 C). An event on a synapse
steers that synapse's weight, from 0 to 15 units of 20 nA, onto a 4 pF membrane for one 1 MHz clock period.
When the membrane crosses 0.4 V the neuron emits a spike and holds the membrane at 0.1 V for its refractory
time. Every weight is an above-threshold copy of one 200 nA bench current, and a binary search at start-up
trims the membrane capacitor against synapse 0 itself, so the input charge that fires one spike is held near
1.184 pC. Input through one synapse, up to its full weight of 300 nA, holds that figure within 3%. With several
synapses driven at once, about 1.2 uA in all, the charge per spike is more than 3% above nominal, a failing
case, because the membrane keeps rising through the comparator's delay (the datasheet's Open items).

```
 ibias 200 nA ─► spf_mirror ──vbp, vcp──► spf_dac x8 ──────┐            vref 0.4 V
                 (spf_core with DAC 0)                     ▼                │
                                                   spf_integrator ──mem──► spf_comparator ──fire──► spf_pulse ──► spike
 ev, w, leak, trim_in ─► spf_ctrl ─sel, code0, trim,──┘  ▲ vrst 0.1 V                                  │
 clk 1 MHz, rst_n ─────►  (logic)   leak_en, clr         └──────────────── rst ◄──────────────────────┘
                             ▲
                             └──────────── spike, captured asynchronously
```

Two blocks are not in the sketch. `spf_follower` holds the DACs' shared dump line at the membrane's voltage,
so the idle DACs do not leak into the membrane, and `spf_startup` pulls the mirror's gate lines down at
power-up until the master conducts.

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

Figures from the run of `.ci/run` on a clean clone of commit 0ca7c15 (8 cores), which ended in SIGNOFF PASS
for both configurations. Every row that includes spf_core simulates its extracted layout, and the integrator, the follower, the start-up cell,
the comparator, the pulse generator and synapses 1 to 7 are schematics. Every charge per spike is measured
with synapse 0 alone driven at code 2 (40 nA), the other synapses idle. The mismatch rows add fixed-seed
samples to the nominal run (6 for the trimmed charge, 16 for the INL), and each figure is the worst of its runs
at that corner. The drift bench sets 1.2 V and its own temperatures at each corner's process. Rows marked
model come from the Python model, with its parameters from block runs at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Charge per spike after trim, synapse 0 alone at 40 nA, nominal (function_typical, function_corners) | 3% | 0.28% | 0.05% | 0.71% | met |
| Charge per spike after trim, synapse 0 alone at 40 nA, worst of 6 samples (qspike_trimmed) | 3% | 1.54% | 1.64% | 1.42% | met |
| Charge per spike before trim, code 8, synapse 0 alone at 40 nA, worst of 6 samples (qspike_untrimmed) | reported | 5.29% | 13.65% | 8.88% | stretch |
| Trim code found, nominal |  | 7 | 4 | 11 |  |
| DAC INL, worst of 16 samples, synapse 0 and an spf_dac (dac_inl) | 0.5 LSB | 0.056 | 0.059 | 0.067 | met |
| DAC INL, worst of 16 samples, synapse 0 on spf_core alone (core_dac_inl) | 0.5 LSB | 0.056 | 0.059 | 0.067 | met |
| gm/ID of weight stacks and on switches, worst of 0 and 70 C, 1.08 and 1.32 V (weight_gmid) | 12 /V | 10.44 | 10.31 | 10.42 | met |
| DAC stacks above saturation, worst of the same (readback) | 50 mV | 67.0 | 69.2 | 55.2 |  |
| Charge drift 0 to 70 C at 1.2 V (qspike_drift) | 5% | 0.92% | 0.10% | 0.80% | met |
| Static supply current (idle_current) | 8 uA | 4.50 uA |  |  | met |
| Start-up settling of synapse 0 within 0.3% (startup) | 50 us | 25.8 us | 19.9 us | 19.7 us | met |
| Current into a membrane at vrst, 6 samples (memleak_rest, project row) | 30 pA either sign | 7.0 to 8.0 pA | 2.5 to 2.9 pA | -7.8 to 8.6 pA | met |
| Follower phase margin, schematic (follower_phase_margin_schematic, project row) | 45 deg | 65.6 deg | 66.6 deg | 65.2 deg | met |
| Comparator noise, estimate from .noise, schematic (comparator_noise) | 300 uV | 234 uV | 203 uV | 267 uV | stretch |
| Charge per spike, model against transistors at the model's code (model_qspike) | 3% | 0.095% | 0.118% | 0.235% | met |
| Spikes on the pattern at a loaded code 8, transistors and model (pattern_count) | 1 spike | 11, 11 | 10, 10 | 12, 12 | met |
| Firing-rate spread of 64 modelled neurons after the trim (population_rate_sigma), model | 1% | 1.10% | 1.32% | 0.89% | stretch |
| Logic testbench failures, reset test unknown outputs (logic_bench, logic_reset) | 0 | 0, 0 | | | met |
| spf_ctrl routed: violations, worst setup and hold slack at slow and fast with 5% derate (flow rows) | 0, 0 ns, 0 ns | 0, 599.54 ns, 0.114 ns | | | met |

The model (`tools/spf_model.py`) steps the logic one clock cycle at a time, as `spf_ctrl` runs it, and
integrates each synapse's measured current into the membrane's measured capacitance between edges, with the
comparator's offset, hysteresis and slope-dependent delay, the refractory hold and the leak. Its parameters come
from seven short block runs (`tools/model_blocks.py`) that each of the `model`, `pattern` and `population`
benches makes anew at its corner. The `model` bench compares the charge per spike with the transistors at the
code that the model's own search finds, loaded through trim_in. The population's rate spread misses its
stretch limit because the trim leaves up to one 2.69% step (0.78% one sigma) and the rate, taken at weight 2,
rides on two units of synapse 0 while the trim used all fifteen (about 0.8%); the datasheet gives the
arithmetic. The logic has its own testbench around a behavioural neuron in `benches/logic`, and
`tools/flow.py` runs it through the stock OpenROAD flow.

The startup bench (`tools/startup.py`) finds synapse 0's four dump switches by their nets in the netlist it is
given, as the readback finds its stacks, and runs `benches/startup.sp` with the sum of their currents. Both gate
lines ride up with the supply, so the start-up cell `spf_startup` pulls them down until a plain copy of the
master conducts (`doc/failures/startup-cascode.rst`). The table above gives the startup row on the extracted
core. With the follower's first cut and every block as a schematic it read 26.7, 24.6 and 22.7 us at tt,
ss_cold and ff_hot after a 5 us ramp, and 20.8, 22.8 and 26.6 us after a 10 us ramp. The dac bench of
`signoff/spenfire.toml` (`benches/dac_synapses.sp`) reads synapse 0's DAC in the extracted core and one spf_dac
schematic, as synapses 1 to 7 have it, and takes the worse INL of the two (`doc/failures/dac-coverage.rst`).

Four planted faults are caught in the same run, each a patch under `tests/faults/` that signoff applies to a
copy: a DAC unit on the wrong bit in the spf_dac schematic (dac_inl), a comparator tail copy with ten times its
multiplier, which moves the model's threshold and noise (idle_current), a decision one cycle early in
`rtl/spf_ctrl.sv` (logic_bench), and a unit drain on the wrong track in the layout script, which the LVS of
`signoff/spf_core.toml` catches. With the comparator patch applied to a copy of commit 6419224, `signoff sim signoff/spenfire.toml
cmpnoise --corner tt` read a trip point of 391.5 mV and 110 uV of noise, against 400.0 mV and 234 uV without
it, and the idle deck read 15.19 uA. `signoff/pending` lists the three blocks whose locked limits files wait
for their layout (the integrator, the follower and the comparator), with the state of each block's row on the
schematic.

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

`make trim-mc30` runs the trim deck with 30 fixed-seed mismatch samples at tt outside CI. Its last complete run,
on commit 638b3ae, released rst_n at 20 us, while spike was still high from power-up and the bias still
settling, so the first trial could not fire and bit 3 was dropped in every sample: 28 samples trimmed to code 7
and two to code 6, none to code 8, and the 1.08% spread of those 30 charges is mostly comparator offset leaking
through that broken search. It is no figure of the present design. On this design the run was started three times and never
finished. The first start's first sample stopped on the timestep problem that the trim deck's charge tolerance
now cures (`doc/failures/timestep.rst`), the second was stopped to leave the machine to CI, and the third, at
low priority beside CI, was stopped when the deck changed. The 30-sample run and its code histogram are still to be made. The six tt
samples of the CI run are the first six of the same fixed seeds.

## In use

A sensor holds the neuron at rest for long stretches, powers it up cold and feeds it at any rate, so three
things are built for that use beyond the continuous 40 nA of the trim deck.

At power-up both gate lines of the weight mirror ride up with the supply. The start-up cell (`spf_startup`)
pulls them down with about 1 uA until a plain copy of the master conducts, then turns itself off for good.
Synapse 0's full scale settles within 0.3% 19.7 to 25.8 us after a 5 us supply ramp at the three corners on the
extracted core (startup bench in the CI run of 6960942, schematic of the other blocks) and 20.8 to 26.6 us after a 10 us ramp on the
schematic. After a supply ramp on a discharged neuron rst_n must stay low for 50 us after vdd and ibias are up,
which leaves at least 24 us to spare, and every bench releases it at 50.25 us. After a brief supply drop the
start-up cell does not act again and 50 us is not enough at the slow corner, so rst_n must then be held low
longer (the datasheet's Start-up and trim). The logic also waits for spike to be low for four cycles after rst_n
rises, because the pulse generator holds spike high for about 20 us after power-up. Each trial of the search
now delivers its full charge. At tt the membrane peaks at 394.8, 404.2, 404.0 and 402.7 mV in the four trials,
where the first trial of the earlier design stopped at 302 mV.

At rest the idle DACs dump their current onto a line that the follower (`spf_follower`) holds at the
membrane's voltage, so the 32 off output switches have almost nothing across them. The memleak deck reads the
current into a membrane held at vrst with every DAC idle at full weight: -7.8 to 8.6 pA at ff_hot over six
mismatch samples (CI run of 6960942), against 2.49 nA before the follower. `make rest` at ff_hot reads 0.49 mV of drift in
1 ms and a next spike 0.27% lighter than one in steady firing (about 22% before). The follower draws
0.29 uA of its own, and the idle current at tt reads 4.50 uA against 4.22 uA before it. The off trim plates now hold their charge, so a 1 ms ramp sees at most 1.18% more capacitance than a
10 us ramp at ff_hot (10.6% before). The reset switch's own leakage at ff_hot is still seen by slow ramps, and
the charge per spike against input rate is not measured yet (`doc/datasheet.rst`, Open items).

## Running it

The main job runs the 100-event pattern on the whole neuron at the typical corner, with the model's block runs
beside it, and prints the transistors' spike count, the model's count and the trim code:

    make pattern

The tests build the logic, the generated decks and the layout, run pytest, and run `signoff run` on
`signoff/spf_core.toml` and `signoff/spenfire.toml`:

    make test

`.ci/run` installs what the tests use and then runs `make test`. The datasheet's plots are drawn by hand with
matplotlib, which CI does not install, by `python3 tools/plot_datasheet.py build/signoff/spenfire/spec` after a
whole `signoff run`. Four targets run outside CI. `make trim-mc30` runs the trim deck with 30 fixed-seed
mismatch samples at tt, and `make crossings` runs every block bench at the four corner crossings of
`signoff/crossings.toml` (results in `doc/crossings.rst`). `make rest` leaves the whole neuron free for 1 ms
after a reset at ff_hot with the leak off and prints the rest drift and the next spike's charge against a spike
in steady firing. `make event-charge` delivers one event at each code onto a membrane held at 0.1 V and at
0.35 V on the extracted core and prints the charge per event and its INL.

## CI time

On this machine's 8 cores, `.ci/run` on a clean clone of commit 0ca7c15 took 5299 s (88.3 minutes) with
nothing else running, against the aim of 30 minutes, and 588 CPU-minutes in all against the limit of 240 (user and system time of
the whole run from `/usr/bin/time`). The spec checks of `signoff/spenfire.toml` took 4516 s and its planted faults
632 s. The run on commit 05e208f took 3182 s.

The table gives the wall time of each bench's runs in the spec checks of the 0ca7c15 run, from the launch of its command to the
last write of its log (33072 s in all), beside the 05e208f run. The command benches run several
simulations at once: the model, pattern and population benches run their block runs in three threads, and the
drift bench runs its two held runs together, so their wall time undercounts their CPU time.

| Bench | Runs | Seconds a run (median) | Seconds in all | Share | Runs and seconds a run on 05e208f |
|---|---|---|---|---|---|
| trim | 21 | 958 | 20019 | 61% | 21, 480 |
| pattern | 3 | 1630 | 4923 | 15% | 3, 1079 |
| drift | 3 | 1380 | 4041 | 12% | 3, 758 |
| dac | 48 | 28 | 1359 | 4% | 48, 28 |
| model | 3 | 393 | 1171 | 4% | 3, 240 |
| startup | 3 | 149 | 445 | 1% | 3, 81 |
| memleak | 18 | 20 | 354 | 1% | new |
| readback | 12 | 21 | 263 | 1% | 12, 10 |
| population | 3 | 68 | 200 | 1% | 3, 63 |
| idle | 1 | 133 | 133 | 0% | 1, 99 |
| flow | 1 | 76 | 76 | 0% | 1, 59 |
| follower | 3 | 23 | 66 | 0% | new |
| cmpnoise | 3 | 5 | 17 | 0% | 3, 5 |
| logic | 1 | 6 | 6 | 0% | 1, 4 |

What this issue's changes added: every whole-neuron deck releases rst_n at 50.25 us instead of 20.25 us, so the
trim deck runs 225 us instead of 183 us and the pattern deck 215 us instead of 179 us; the trim deck's tighter
charge tolerance (`doc/failures/timestep.rst`); the follower's 125 and the start-up cell's 9 transistors in every
whole-neuron run; and two new benches, memleak (21 operating points and sweeps) and follower (3 runs). The trim,
pattern and drift benches have a 60-minute time-out, since a run took 20 to 28 minutes on a loaded machine. The
cuts that bring CI back toward its aim are not made yet.

## Tools

The project needs `signoff`, the sign-off command of this team, on the PATH. It judges every figure against
the locked rows in `signoff/spenfire.limits.toml` and `signoff/spf_core.limits.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason, and CI passes on it. The simulations need ngspice with d_cosim, Icarus
Verilog, Magic with the IHP tech files and the IHP SG13G2 PDK under `$PDK_ROOT`. The logic's place-and-route
needs OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`. pytest, numpy, scipy and the klayout module
come from PyPI.
