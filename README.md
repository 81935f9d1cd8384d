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

@@RESULTS@@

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

@@CI@@

## Tools

The project needs `signoff`, the sign-off command of this team, on the PATH. It judges every figure against
the locked rows in `signoff/spenfire.limits.toml` and `signoff/spf_core.limits.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason, and CI passes on it. The simulations need ngspice with d_cosim, Icarus
Verilog, Magic with the IHP tech files and the IHP SG13G2 PDK under `$PDK_ROOT`. pytest, numpy and the klayout
module come from PyPI.
