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
are plain ngspice decks in `benches/` in which the logic runs through d_cosim and Icarus. The design is checked
by operating-point readback: the id, gm, gds and vth of every weight device are saved from an operating point
of the whole neuron, with every DAC on its dump side and again with every DAC delivering into a 0.42 V membrane.
`doc/datasheet.rst` describes the blocks and their use.

## Results

Figures from `signoff run` on the schematic, in the run of `.ci/run` on commit 6df2394 (8 cores). Each
figure is the worst of its runs at that corner. Rows with mismatch add fixed-seed samples (6 for the trimmed
charge, 16 for the INL) to the nominal run. The pattern count is printed but not yet compared with a model.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Charge per spike after trim, error (function_typical, function_corners) | 3% | 0.87% | 1.20% | 1.15% | met |
| Charge per spike after trim with mismatch (qspike_trimmed) | 3% | 1.88% | 1.85% | 1.57% | met |
| Charge per spike before trim (qspike_untrimmed) | reported | 2.85% | 13.1% | 8.6% | stretch |
| Trim code found | | 8 | 4 | 12 | |
| DAC INL with mismatch (dac_inl) | 0.5 LSB | 0.150 | 0.159 | 0.161 | met |
| gm/ID of weight devices, 0 to 70 C, 1.08 to 1.32 V (weight_gmid) | 12 /V | 12.38 | 12.22 | 12.40 | open |
| Charge drift 0 to 70 C at 1.2 V (qspike_drift) | 5% | 0.12% | no value | 0.45% | open |
| Static supply current (idle_current) | 8 uA | 4.52 uA | | | met |
| Start-up settling of synapse 0 (startup) | 50 us | 14.1 us | 14.2 us | 13.2 us | met |
| Comparator noise, estimate from .noise (comparator_noise) | 300 uV | 233 uV | 203 uV | 265 uV | stretch, met |
| Spikes on the 100-event pattern | | 11 | 11 | 11 | model pending |

The open rows and every part not built yet (the model, the population run, the logic bench, the flow run
and the layout) stand in `signoff/pending` with their reasons. The drift at ss_cold has no value because one of
its three simulations found no operating point.

## Running it

The main job runs the 100-event pattern on the whole neuron at the typical corner and prints the spike count
and the trim code:

    make pattern

The tests build the logic and the generated decks, run pytest, and run `signoff run` on every configuration in
`signoff/`:

    make test

`.ci/run` installs what the tests import and then runs `make test`. On this machine's 8 cores a whole run
took 35 minutes (2107 s) before the last design changes, and about 31 minutes on commit 6df2394, of which the
simulations of the specification rows took 1791 s.

## Tools

The project needs `signoff`, the sign-off command of this team, on the PATH. It judges every figure against
the locked rows in `signoff/spenfire.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason, and CI passes
on it. The simulations need ngspice with d_cosim, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`.
pytest comes from PyPI, and every package the project imports is served there.
